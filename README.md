# sprquad

sprquad is the bridge front end of an IHP SG13G2 pressure-sensor chip. It is a capacitively
coupled chopper instrumentation amplifier with a gain of 40 dB (Cin/Cfb = 20 pF / 200 fF),
chopped at 100 kHz, on the 1.2 V supply that it shares with the ADC and the digital core.

The amplifier demodulates currents, not voltages. Both cascode pairs of its PMOS-input folded
cascode OTA are commutating quads (NMOS at the fold nodes, PMOS at the load-cascode sources), so
the offsets and flicker noise of the input pair, the sinks and the loads are all chopped, and no
voltage chopper sits at the high-impedance first-stage output. A SystemVerilog clock generator
makes the chopper and quad phases from a 6.4 MHz clock. Every analog block is hand-written SPICE
on sg13_lv devices and the kit's passives (cells/).

A fast start settles the amplifier within 100 us of the reset's release. While the clock
generator's RS is high (in reset and for 384 clocks, 60 us, after RST_N rises), sreset joins each
summing node to VCMI through about 100 kOhm beside Rb, with the loop closed.

Every locked row is met on the extracted core. The items still open are in signoff/pending: the
coupling of the undrawn assembly, the two kit-rule rows that signoff can't run and the flow's
chip-level density items.

## Block diagram

```
 bridge 4 x 2k at 1.0 V, test signal in series
 inp/inn --> CH_IN (chop_tg) --> cnet: Cin 100 x 200 fF --> sp/sn (summing nodes, Rb 15 MOhm to VCMI)
                                                              |   sreset: 100 kOhm to VCMI while RS is high
                                                              |
             ota_in: PMOS pair 400u/2u (tail 32 uA) --> PMOS pair cascodes (vbp_pc) --> fold nodes fa/fb
                     cascoded NMOS sinks 19 uA (vbn_sink, vbn_sc); PMOS loads ~3 uA (vctl) --> load nodes la/lb
             quad_n (NMOS quad, gates from drv_qn, VSS..VCASN):   fa/fb --> o1p/o1n
             quad_p (PMOS quad, gates from drv_qp, VCASP..VDD):   la/lb --> o1p/o1n
             stage2: PMOS common source 5 uA, NMOS sink load, Miller Cc 27 pF + Rz --> outp/outn (2 pF ADC load each)
             cmfb: rhigh sense of outp/outn vs VCMO --> vctl (gates of the OTA loads)
             bias: IREF 2 uA --> cascoded mirrors; replicas: VCASN (fold node = 0.34 VDD + 40 mV),
                   VCASP (a PMOS diode: loads' Vsd 0.15-0.19 V), vbp_pc, VCMI, VCMO = VDD/2
 outp/outn --> CH_FB (chop_tg) --> Rfb 106 kOhm + Cfb 200 fF --> sp/sn
 CLK 6.4 MHz, RST_N (event domain) --> clkgen (rtl/clkgen.sv, d_cosim) --> kit buffers --> c1 c2 (drv_ch) q1 q2 (drv_qn, drv_qp) rs (sreset)
```

The headroom below the first-stage output sets offset and noise together. The fold nodes sit at
0.40 V or more over cascoded sinks. O1 is VDD less the Vsg of the PMOS second stage, so it
follows the supply. The loads keep 0.15-0.19 V of Vsd under the load nodes, set by transistors
alone (VCASP from a PMOS diode), so quad_p keeps its Vds with slow passives too. Each quad keeps
at least 0.15 V of Vds at every corner and at ff / 85 C / 1.08 V, and each switched node's
conductance g0 stays below 1 uS. The quads' Vos and flicker noise step these nodes every half
period, so both figures keep their cost small. The input pair's cascodes keep those steps off
the pair's drains (Design failures, 26).

## Reset and fast start

| event | what the amplifier does |
|---|---|
| RST_N low | c1 = q1 = 1 and c2 = q2 = 0 (phase 1 held), RS high |
| RST_N rises | the phases run from count 2 of 64, RS stays high until the 384th clock (60 us) |
| RS high | sreset joins sp and sn to VCMI through about 100 kOhm beside Rb, with the loop closed (time constant about 2.4 us: 100 kOhm on 24 pF, by hand) |
| RS falls | the summing nodes are within 5 mV of VCMI, and the gain is within 0.1 dB of its final value 50 to 70 us after RST_N's rise (startup_sig, whole sign-off run at ac1625b) |

RST_N must be pulsed whenever the clock restarts. With the clock stopped the summing nodes drift
through Rb, and only the fast start brings them back within microseconds. Every transient bench
releases RST_N at its start, as the chip does (benches/clock.inc).

## Results

The figures come from the whole sign-off runs of `.ci/run` on a clean clone at commit ac1625b,
which took 1329 s on 8 cores (doc/run_costs.md). `signoff run signoff/sprquad.toml` ended SIGNOFF
PASS. `signoff run signoff/sprquad_core.toml` ended SIGNOFF OPEN on its two kit-rule rows, which
signoff/pending lists with their reasons.

Every analog row simulates the drawn core (chop_tg, drv_ch, ota_in, quad_n, quad_p, drv_qn,
drv_qp) from its extracted netlist, with cnet, stage2, cmfb, bias and sreset as schematics. The
extraction is capacitance only, with parallel fingers merged. signoff prints such rows as "met on
the schematic" because not every block is extracted. Figures are typ / slow_cold / fast_hot
unless stated, and every transient run finished. The datasheet (doc/datasheet.md, `make
datasheet`) holds every row of both runs with its source.

| row | limit | figure | run | state |
|---|---|---|---|---|
| func_typ | 40 +- 0.3 dB at typ | 40.07 dB | gain bench, typ, clock generator co-simulated | met |
| gain | 40 +- 0.3 dB, every corner | 40.07 / 40.06 / 40.06 dB | gain bench, output against the pins inp/inn | met |
| gain_bridge (own) | 40 +- 0.3 dB, every corner | 40.00 / 39.98 / 39.99 dB | the same runs, against the 3 mV source in series with the bridge | met |
| offset | \|mean\| + 3 sigma <= 25 uV | 2.88 / 2.28 / 4.53 uV | offset bench, 30 fixed-seed mismatch samples a corner | met |
| psrr_lf | >= 80 dB at 1 kHz | 110.3-125.3 / 109.8-126.9 / 101.4-114.1 dB | psrr_lf bench, 5 samples a corner | met |
| psrr_chop | >= 55 dB at f_chop + 1 kHz | 84.5-95.7 / 87.0-104.6 / 76.7-89.3 dB | psrr_chop bench (1 kHz alias), 5 samples a corner | met |
| bw | >= 10 kHz | 18.61 / 19.12 / 17.91 kHz | loop_dm bench, held phase | met |
| pm_dm | >= 60 deg | 91.6 / 91.7 / 92.2 deg | loop_dm bench | met |
| pm_cm | >= 60 deg | 82.9 / 91.3 / 74.6 deg | loop_cm bench | met |
| startup | <= 1000 us | 10.0 / 11.5 / 15.8 us | startup bench, 10 us supply ramp with IREF ramping, 0.1 ms record | met |
| noise | <= 30 nV/rtHz (estimate) | 19.68 / 17.28 / 24.33 nV/rtHz | noise bench, .noise at f_chop plus the quads' terms referred to the input through the circuit, each node's two terms as amplitudes | met |
| idd | <= 120 uA at typ | 70.24 uA | supply bench, typ | met |
| model_gain | \|model - transistors\| <= 0.2 dB at 1 kHz, every corner | 0.003 / 0.0007 / 0.004 dB | model bench, parameters from block runs on the extracted core | met |
| logic_bench | 0 failures | 0 | clkgen_bench: Icarus and Verilator, 31,076 clocks each and 65 reset releases, then the model driven by the clock generator (3 mV at 1 kHz over 3 ms) | met |
| logic_reset | 0 failures | 0 | clkgen_bench: Icarus four-state, Verilator from all-0, all-1 and 8 seeded random registers | met |
| flow_setup | >= 0 ns, slow corner, late derate 1.05 | 92.23 ns | clkgen_flow, routed clock generator with the flow's extraction | met |
| flow_hold | >= 0 ns, fast corner, early derate 0.95 | 0.149 ns | clkgen_flow, same run | met |
| flow_violations | <= 0 | 0 (router, antenna nets, DRC) | clkgen_flow, same run | met |
| full_scale_thd (own) | THD <= -60 dB at 7.5 mV peak, typ / slow_cold / fast_hot | -75.3 / -69.6 / -76.8 dB | gain bench at 7.5 mV, no mismatch | met |
| fast_start_gain (own) | <= 100 us from RST_N | 60-70 / 50 / 70 us | startup_sig bench, from VDD = 0, 3 mV static input, 2 mismatch samples a corner | met |
| fast_start_sum (own) | <= 100 us from RST_N | 10-20 / 20 / 10 us | the same runs | met |
| fast_start_settled (own) | both settle inside the record | 1 in every run | the same runs | met |
| startup_gain (own) | <= 1000 us from VDD = 0 | 80-90 / 70 / 90 us | the same runs | met |
| startup_sum (own) | <= 1000 us from VDD = 0 | 30-40 / 40 / 30 us | the same runs | met |
| cmfb_rail_start, cmfb_rail_settled (own) | <= 1000 us, settled | 10.0-10.1 us from either rail, settled in each run | cmfb_rail bench, 2 rails a corner | met |
| model_gain_db (own) | 40 +- 0.3 dB at typ | 40.07 dB | model bench, typ | met |
| sum_cm (own) | summing nodes' mean - VCMI within +-5 mV | 1.90 / 1.00 / 3.59 mV | gain bench, last 0.5 ms | met |
| offset_settle (own) | <= 0.25 uV a sample | 0.00005-0.015 uV over the 90 samples | offset bench, change of the read over its last 100 us | met |
| noise_margin (own) | <= 27 nV/rtHz, every corner | 19.68 / 17.28 / 24.33 nV/rtHz | noise bench | met |
| noise_lv (own) | <= 27 nV/rtHz at ff / 85 C / 1.08 V | 25.95 nV/rtHz | noise bench, fast_hot at vdd = 1.08 V | met |
| bw_max (own) | <= 25 kHz, every corner | 18.61 / 19.12 / 17.91 kHz | loop_dm bench | met |
| offset_stretch | 5 uV | 2.88 / 2.28 / 4.53 uV | offset bench | met (stretch) |
| noise_stretch | 20 nV/rtHz | 24.33 nV/rtHz at fast_hot | noise bench | not met (stretch, gates nothing) |

"own" marks a row of the project's own, beside the locked rows in signoff/sprquad.toml. The
closed-loop bandwidth at the crossings of corners/sprquad_x.toml is 17.67 / 22.58 / 15.30 kHz at
ff_hot_lv / ss_rbcs / ff_rwcs, with pm_cm at least 74.6 deg (loop_dm and loop_cm, signoff sim).

Each planted fault is a patch applied to a copy, and signoff's faults check ran each one in the
same runs:

| patch (tests/faults/) | slip | caught by |
|---|---|---|
| drv_qn_inverting.patch | drv_qn built inverting, in its cell and its layout | cmfb_rail_settled: the outputs rail and never settle |
| cnet_cfb_doubled.patch | cnet's Cfb built of two units | model_gain_db: the model's gain falls to about 34 dB |
| clkgen_q_edge.patch | the quad phases decoded a clock late | logic_bench |
| sreset_wrong_node.patch | sreset's second resistor on sp instead of sn | fast_start_settled: sn stays far from VCMI |
| quad_n_source_swap.patch | a quad_n diffusion column on the wrong fold node | LVS in the core configuration |

The operating points at every corner and crossing are in doc/oppoints.md, the design review's
findings with their runs in doc/design_review.rst, and the design failures with cause and fix in
doc/failures.md. The model's long records are in doc/model_records.md (`make model`, typ).

### Start-up with a signal

The start-up rows run benches/startup_sig.sp from VDD = 0, with the 10 us supply ramp, IREF
ramping with it, a 3 mV static input, RST_N released at 20 us and two fixed-seed mismatch samples
a corner, over 0.32 ms. A pressure bridge's signal is nearly static, and a static input lets the
gain be read a chopping period at a time. A 1 kHz tone can't be read over windows short against
100 us. The gain, the summing nodes and the outputs' common mode are each held to the record's
last 50 us, and 50 us in band must come before that, so the record decides a settling up to
250 us after RST_N's rise.

The gain is low while RS is high, because the 100 kOhm paths shunt the summing nodes at the
signal's chopped frequency. It is within 0.1 dB in the first chopping period after RS falls, or
the one after it.

### Linearity

The linearity sweep (`make linearity`, doc/linearity.md) runs the gain bench at 3, 5, 7.5 and
10 mV peak at the three corners without mismatch. It was run before the noise-margin redesign
and before Cc became 27 pF.

| corner | 3 mV | 5 mV | 7.5 mV | 10 mV |
|---|---|---|---|---|
| typ | -88.2 dB | -83.2 dB | -76.5 dB | -54.8 dB |
| slow_cold | -90.2 dB | -85.7 dB | -71.2 dB | -43.9 dB |
| fast_hot | -87.9 dB | -83.4 dB | -77.0 dB | -60.0 dB |

Nearly all of the THD is H3 (H2 below -113 dBc). The full scale is 7.5 mV peak (0.75 V peak
differential at the outputs), the largest amplitude of the sweep with THD <= -60 dB at each of
the three corners; at 1.08 V and 85 C it fails. At 10 mV the outputs reach 0.046 V at slow_cold.
The row full_scale_thd holds the full scale in CI. The sweep has no mismatch, so the ripple that
the input pair's offset adds at the outputs is not in these figures.

## Layout of the core

One Magic script, layout/core.tcl, draws the core a block a procedure with the kit's device
generators (`make layout`, part of `make build`, GDS in build/layout/). `signoff run
signoff/sprquad_core.toml` checks each block alone with the kit's KLayout DRC, Magic extraction
and netgen LVS against cells/*.sp, and runs a bench of its own on the extracted netlist at typ,
slow_cold and fast_hot. Every row of signoff/sprquad.toml simulates these extracted netlists with
each block's parallel fingers merged (`make merged`, Design failures, 28).

Figures of the core run of the same clean-clone `.ci/run` (extracted, typ / slow_cold /
fast_hot):

| block | size (um) | DRC / LVS | row | limit | figure |
|---|---|---|---|---|---|
| chop_tg | 31.00 x 20.75 | clean / match | chop_ron_in, one gate at 0.5 V | <= 1000 Ohm | 62.7 / 394.1 / 31.2 Ohm |
| | | | chop_ron_fb, one gate at VDD/2 | <= 1000 Ohm | 107.3 / 853.5 / 44.0 Ohm |
| | | | chop_coupling, a phase line's coupling to b_p less b_n | <= 0.1 fF | 7e-05 fF at each |
| drv_ch | 27.00 x 11.44 | clean / match | drv_gap, non-overlap at the gates | 250 to 375 ns | 311.98 / 311.97 / 311.99 ns |
| | | | drv_edge, slowest 10-90% edge | <= 2 ns | 0.24 / 0.34 / 0.19 ns |
| ota_in | 121.81 x 58.10 | clean / match | ota_g0_fold | <= 1 uS | 0.360 / 0.265 / 0.523 uS |
| | | | ota_g0_load | <= 1 uS | 0.612 / 0.681 / 0.673 uS |
| | | | ota_gm1 | >= 250 uS | 388 / 442 / 332 uS |
| quad_n | 25.70 x 11.80 | clean / match | quad_n_cp, Cp on a fold node | <= 350 fF | 81.3 / 87.2 / 79.0 fF |
| | | | quad_n_gap, a fold node's deepest fall at a swap | <= 87 mV | 71.6 / 76.2 / 64.4 mV |
| quad_p | 45.36 x 12.42 | clean / match | quad_p_cp, Cp on a load node | <= 350 fF | 237.8 / 241.4 / 232.1 fF |
| | | | quad_p_gap, a load node's highest rise at a swap | <= 52 mV | 49.9 / 47.3 / 51.7 mV |
| drv_qn | 24.20 x 12.61 | clean / match | drv_qn_ov1 / ov2, gate overlap at each swap, rails from the bias block | 1 to 3 ns | 1.43 / 1.61 / 1.36 and 1.39 / 1.58 / 1.35 ns |
| drv_qp | 29.04 x 17.11 | clean / match | drv_qp_ov1 / ov2 | 1 to 3 ns | 2.07 / 2.42 / 1.88 and 2.11 / 2.44 / 1.90 ns |

The core's benches take their rails from the bias block as the amplifier does. The ota_in bench
biases its load nodes through a copy of the load behind a quad_p device, so its g0 and gm1 agree
with the noise bench's within 1%. The gap rows read the switched nodes themselves
(benches/core_quad_gap.sp, meas/quadgap.py) with VCASN and VCASP from the bias block at the
chip's period. Each node is fed its 3 uA alone, so a node left with no conducting quad device
moves at that current over its Cp. The limits are the coupling seen with 2 to 6 ns of extra overlap plus what
0.1 ns of gap adds, derived on ideal rails. On the bias block's rails the same overlap reads up
to 90.8 and 69.2 mV, over both limits, but a limit is never eased, so they stand. The drawn
drivers meet them, quad_p_gap by 0.3 mV at fast_hot. corners/quad_skew.toml skews one driver to
show that a gap reads far over them (Design failures, 36 and 46).

Two kit rules are measured by the project's own tools/kitrules.py over all seven blocks (`make
kitrules-check`, part of `make test`). The worst LU.b distance is 12.6 um against 20 um (chop_tg),
and the space beside a wide line is 0.08 um above the rule at worst (Metal1 in ota_in). signoff
voids a command bench that reads no netlist, so these two rows of the core configuration stay
open with 'tool:' reasons in signoff/pending, and the make target holds their limits instead.

Matching:
- the input pair in two rows of twenty two-finger units, a b b a ... over b a a b ..., on one
  centroid, with dummies at the row ends; its cascodes in four mirrored wells;
- the sinks in one row of twenty fingers, a b a b ..., on one centroid; their cascodes and the
  loads interleaved alike, each with dummies at the row ends;
- each quad's sixteen fingers in one row, A B C D D C B A, both pairs on one centroid;
- the drivers' two lanes drawn as mirror images;
- chop_tg's four gates alike, with the phase trunks on one side and the signal trunks on the
  other.

Pictures: doc/layout_*.png (`make layout-png`, KLayout).

## The clock generator through the OpenROAD flow

flow/clkgen.sh takes rtl/clkgen.sv through the kit's stock OpenROAD-flow-scripts ($FLOW_HOME,
platform ihp-sg13g2, sg13g2_stdcell, flow/config.mk) to a routed block with fill cells and the
flow's metal fill, then the flow's KLayout DRC. The constraints (flow/clkgen.sdc) give the
6.4 MHz clock and 20% of its period outside the block for rst_n, the four phases and rs. The block is
repaired at the slow and fast corners, its tracks sit on the cells' grid and the router's seed is
fixed. openroad then times 6_final.odb with the flow's SPEF at each corner alone (flow/sta.tcl),
and tools/flow_figures.py reads the figures.

| figure | value |
|---|---|
| cells | 80 (20 flops) after the finish step |
| setup slack, 1.08 V / 125 C | 92.23 ns (the output budget binds) |
| hold slack, 1.32 V / -40 C | 0.149 ns (a flop-to-flop path) |
| router, antenna and DRC violations | 0 |

The slacks are those of the clean-clone run at ac1625b, and the cell count is from `signoff sim
signoff/sprquad.toml clkgen_flow --corner typ` on the same RTL. The deck's global density and 800 um window rules
(13 items) judge the whole chip after its fill, which a lone 100 um block can't reach (Design
failures, 31). They are listed in build/flow/figures.log and not counted. The picture of the
clean-clone run's GDS is doc/clkgen_flow.png (`make flow-png`, the TopMetal power ring left out).

## Commands

The two commands that set up and run everything:
- `make typ`: the gain bench at the typical corner (`signoff sim signoff/sprquad.toml gain
  --corner typ`), the whole amplifier chopped at 100 kHz with the clock generator co-simulated.
  It prints the gain against the pins and against the source, the phase, H2, H3 and THD, the
  outputs' extremes, the summing nodes against VCMI, the quads' gate overlap and gap and the fold
  nodes' dip.
- `make test`: builds everything from source, runs the scripts' tests (pytest) and `make
  kitrules-check`, runs `signoff run` whole on each configuration in signoff/ and prints
  signoff/pending. `.ci/run` installs what these use, calls it and prints its wall time.

Other targets:
- `make clkgen-bench`: the clock generator's self-checking bench and its reset test, each in
  Icarus and Verilator, then the model driven by the clock generator. It prints `failures = N`
  and `reset_failures = N` (rows logic_bench and logic_reset), logs in build/clkgen_tb/.
- `make flow`: the clock generator through the OpenROAD flow (flow/clkgen.sh), output in
  build/flow/. NUM_CORES sets its cores (default: nproc). `make flow-png` redraws
  doc/clkgen_flow.png.
- `make layout`: the drawn blocks of the core into build/layout/BLOCK.gds. `make layout-png`
  redraws their pictures in doc/.
- `make model` (outside CI): the model bench at typ (`signoff sim signoff/sprquad.toml model
  --corner typ`), then the model's records from its parameter file (tools/model_records.py):
  doc/model_records.md, doc/model_spectrum.png, doc/model_ripple.png and model/typ.params, the
  parameter file that the logic bench's model run reads.
- `make corners` (outside CI): each block's shortest bench at the three corners and at the
  crossings of corners/sprquad_x.toml, the offset row with 10 fixed-seed samples at the
  crossings, and the drawn blocks' benches there. It writes doc/corners.md.
- `make linearity` (outside CI): the gain bench at 3, 5, 7.5 and 10 mV peak at the three corners
  without mismatch, JOBS runs at once. It writes doc/linearity.md.
- `make datasheet` (outside CI): doc/datasheet.md and its plots from the last whole sign-off run
  in build/signoff/ and from doc/model_records.md. It reruns nothing and needs matplotlib.
- `signoff sim -j 2 corners/quad_skew.toml core_quad_skew --corner typ --at skew=0,1n,2n,6n`
  (outside CI): the quads' gap bench with one driver of each kind skewed. It set the limits of
  quad_n_gap and quad_p_gap and shows that they see a gap.

The runs' costs are in doc/run_costs.md.

## Tools

- `signoff`, the sign-off tool of this machine. `signoff run signoff/sprquad.toml` judges every
  locked row of the specification on the project's benches. Its last line is the verdict, and
  only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
  pending list (signoff/pending), which is printed after it.
- ngspice 45 with its XSPICE code models and the script vlnggen.
- Verilator 5 (the clock generator in the decks through d_cosim, its bench and the model) and
  Icarus Verilog 13 (the bench and the reset test, four-state).
- The IHP SG13G2 kit under $PDK_ROOT (sg13_lv MOS, cap_cmim, rhigh, rppd, and the standard cell
  sg13g2_buf_1 that drives the phases).
- Python 3.11 with numpy, pytest and klayout, and matplotlib for the plots of `make model` and
  `make datasheet`.
- OpenROAD 26Q2 with OpenROAD-flow-scripts in $FLOW_HOME, Yosys 0.69 with read_slang.
- Magic 8.3 with the kit's setup, KLayout 0.30 for the pictures, GNU make, g++ and patch.

## Where things are

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE (cnet.sp is generated by tools/gen_cnet.py); sprquad.sp is the assembly |
| rtl/clkgen.sv | the clock generator |
| tb/ | the clock generator's self-checking bench, its reset test and the script that runs them with the model |
| model/ | sprquad.sv (the real-number model), tb_sprquad.sv (its bench around the clock generator) and typ.params (generated by make model) |
| flow/ | the clock generator's OpenROAD flow: clkgen.sh, config.mk, clkgen.sdc, tracks.tcl, fastroute.tcl, sta.tcl and png.py |
| layout/ | core.tcl (the core's blocks in Magic) and png.py (their pictures) |
| benches/ | plain ngspice decks, one per row group, and their shared includes |
| meas/ | the measurement scripts run after the decks, and model_bench.py, the command bench `model` |
| tools/ | generators and readers: gen_cnet.py, merge_fingers.py, kitrules.py, flow_figures.py and the writers of the generated documents |
| corners/ | the crossing configurations of `make corners`, and quad_skew.toml |
| signoff/ | the sign-off configurations (sprquad.toml, sprquad_core.toml), the locked limits (a copy) and the pending list |
| tests/ | the scripts' tests; tests/faults/ holds the planted faults, tests/cases/ the inputs the tests use |
| doc/ | the datasheet, design review, design failures, operating points, run costs, and the generated records (model_records.md, linearity.md, corners.md) with their plots |
