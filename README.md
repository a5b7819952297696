# sprquad

sprquad is the bridge front end of an IHP SG13G2 pressure-sensor chip: a capacitively coupled
chopper instrumentation amplifier with a gain of 40 dB (Cin/Cfb = 20 pF / 200 fF), chopped at
100 kHz, on the 1.2 V supply that it shares with the ADC and the digital core. It demodulates
currents, not voltages: both cascode pairs of its PMOS-input folded-cascode OTA are commutating
quads (NMOS at the fold nodes, PMOS at the load-cascode sources), so the input pair's, the sinks'
and the loads' offsets and flicker noise are all chopped, and no voltage chopper sits at the
high-impedance first-stage output. A SystemVerilog clock generator makes the chopper and quad
phases from a 6.4 MHz clock. Every analog block is hand-written SPICE on sg13_lv devices and the
kit's passives (cells/), with the reason for each size beside the device.

State: the whole circuit is closed over the three corners of the specification and mismatch on
transistors, with the core (ota_in, both quads and their drivers, the choppers and their driver)
drawn, checked and extracted, so every row runs on the extracted core. Every locked row is met.
The benches now measure the chip as it would be built: no rshunt on any node (the summing nodes
sit within 4 mV of VCMI), the quads' noise and offset terms referred to the amplifier's input
through the circuit, the gain printed against the bridge as well as the pins, a start-up bench
with a signal and mismatch, and linearity rows that set the full scale (7.5 mV peak). The
noise-margin redesign (tail 32 uA, sinks 19 uA, quad_p 32u/2u, VCASP from a PMOS diode, drv_qp's
pull-down 15u; Design failures, 39 to 42) keeps the noise estimate at or below 25.1 nV/rtHz at
every corner and crossing. The real-number model (model/sprquad.sv) takes its parameters from
block runs at each corner and meets the transistors' gain. The clock generator has its
self-checking bench and reset test (make clkgen-bench) and goes through the kit's OpenROAD flow
by one script (make flow), and the datasheet (make datasheet) collects every figure with its
source. Open (signoff/pending): the start-up with a signal (startup_gain, startup_sum, which wait
for the fast start), the assembly's coupling (cnet and the assembly are not drawn yet), the two
kit-rule rows that signoff can't run, and the flow's chip-level density items.

## Block diagram

```
 bridge 4 x 2k at 1.0 V, test signal in series
 inp/inn --> CH_IN (chop_tg) --> cnet: Cin 100 x 200 fF --> sp/sn (summing nodes, Rb 15 MOhm to VCMI)
                                                              |
             ota_in: PMOS pair 400u/2u (tail 32 uA) --> PMOS pair cascodes (vbp_pc) --> fold nodes fa/fb
                     cascoded NMOS sinks 19 uA (vbn_sink, vbn_sc); PMOS loads ~3 uA (vctl) --> load nodes la/lb
             quad_n (NMOS quad, gates from drv_qn, VSS..VCASN):   fa/fb --> o1p/o1n
             quad_p (PMOS quad, gates from drv_qp, VCASP..VDD):   la/lb --> o1p/o1n
             stage2: PMOS common source 5 uA, NMOS sink load, Miller Cc 20 pF + Rz --> outp/outn (2 pF ADC load each)
             cmfb: rhigh sense of outp/outn vs VCMO --> vctl (gates of the OTA loads)
             bias: IREF 2 uA --> cascoded mirrors; replicas: VCASN (fold node = 0.34 VDD + 40 mV),
                   VCASP (a PMOS diode: loads' Vsd 0.15-0.19 V), vbp_pc, VCMI, VCMO = VDD/2
 outp/outn --> CH_FB (chop_tg) --> Rfb 106 kOhm + Cfb 200 fF --> sp/sn
 CLK 6.4 MHz (event domain) --> clkgen (rtl/clkgen.sv, d_cosim) --> kit buffers --> c1 c2 (drv_ch) q1 q2 (drv_qn, drv_qp)
```

The headroom stack below the first-stage output decides offset and noise together (sprquad
architecture, "Operating points"): the fold nodes sit at >= 0.40 V over cascoded sinks, O1 is
VDD - Vsg of the PMOS stage 2, so it follows the supply, and the loads keep 0.15-0.19 V of Vsd
under the load nodes, set by transistors alone (VCASP from a PMOS diode), so that quad_p keeps its
Vds with slow passives too. Each quad keeps >= 0.15 V of Vds at every corner and at ff / 85 C / 1.08 V, and
each switched node's conductance g0 stays below 1 uS, so the quads' Vos and flicker noise, which
step these nodes each half period, cost little (the direct terms of design review R14). The
input pair's cascodes keep those steps off the pair's drains (Design failures, 26).

## Results

From the whole sign-off runs of `.ci/run` on a clean clone (commit d2ace1e, 2026-12-25; `signoff
run signoff/sprquad.toml`: SIGNOFF OPEN, its open items the two start-up rows with a signal;
`signoff run signoff/sprquad_core.toml`: SIGNOFF OPEN on the two kit-rule rows; both lists in
signoff/pending). Benches in benches/, figures from meas/ scripts or ngspice `meas`. Every analog
row simulates the drawn core (chop_tg, drv_ch, ota_in, quad_n, quad_p, drv_qn, drv_qp) from its
extracted netlist (capacitance only, parallel fingers merged) with cnet, stage2, cmfb and bias as
schematics; signoff prints such rows as "met on the schematic" since not every block is
extracted. Figures are typ / slow_cold / fast_hot unless stated; every transient run of every
row finished. `.ci/run` took 1420 s on 8 cores (its printed wall time; 1444 s at 3414a15, the same figures without the gain_bridge row; 1506 s at 1943cd1, the same runs, 6 s over CI's 25 minutes: signoff/pending, ci_time). The datasheet
(doc/datasheet.md, `make datasheet`) holds every row of both runs with its source.

| row | limit | figure | run | state |
|---|---|---|---|---|
| func_typ | 40 +- 0.3 dB at typ | 40.08 dB (phase -2.5 deg) | gain bench, typ, clock generator co-simulated | met |
| gain | 40 +- 0.3 dB, every corner | 40.08 / 40.07 / 40.06 dB | gain bench: output against the input at the pins inp/inn (2.98 mV of the 3 mV source) | met |
| gain_bridge (project's own) | 40 +- 0.3 dB, every corner | 40.01 / 39.99 / 40.00 dB | the same runs, against the 3 mV source in series with the bridge | met |
| offset | \|mean\| + 3 sigma <= 25 uV | 3.15 / 2.50 / 4.87 uV | offset bench, 30 fixed-seed mismatch samples a corner | met |
| psrr_lf | >= 80 dB at 1 kHz | 111.1-135.8 / 112.4-143.3 / 103.5-127.0 dB | psrr_lf bench, 5 samples a corner | met |
| psrr_chop | >= 55 dB at f_chop + 1 kHz | 79.8-83.4 / 80.9-86.3 / 74.7-79.2 dB | psrr_chop bench (1 kHz alias), 5 samples a corner | met |
| bw | >= 10 kHz | 25.1 / 25.8 / 24.0 kHz | loop_dm bench, held phase | met |
| pm_dm | >= 60 deg | 91.1 / 91.4 / 91.4 deg | loop_dm bench | met |
| pm_cm | >= 60 deg | 80.7 / 89.0 / 72.4 deg | loop_cm bench | met |
| startup | <= 1000 us | 10.0 / 11.5 / 15.5 us | startup bench, 10 us supply ramp, IREF ramping with it, 0.1 ms record | met |
| noise | <= 30 nV/rtHz (estimate) | 19.2 / 16.9 / 23.6 nV/rtHz | noise bench: .noise at f_chop plus the quads' direct and indirect terms, referred to the input through the circuit | met |
| idd | <= 120 uA at typ | 70.2 uA | supply bench, typ | met |
| model_gain | \|model - transistors\| <= 0.2 dB at 1 kHz, every corner | 0.003 / 0.0002 / 0.004 dB | model bench: block runs on the extracted core set the model's parameters; the transistors' gain deck cut to 0.6 ms; both read by a fit at 1 kHz over 0.1-0.6 ms | met |
| logic_bench | 0 failures | 0 (Icarus and Verilator, 18,788 clocks each, 65 reset releases; the model driven by the clock generator, 3 mV at 1 kHz over 3 ms) | clkgen_bench | met |
| logic_reset | 0 failures | 0 (Icarus, four-state; Verilator from all-0, all-1 and 8 seeded random registers) | clkgen_bench | met |
| flow_setup | >= 0 ns, slow corner, late derate 1.05 | 92.59 ns | clkgen_flow (flow/clkgen.sh), routed clock generator, the flow's extraction | met |
| flow_hold | >= 0 ns, fast corner, early derate 0.95 | 0.144 ns | clkgen_flow, same run | met |
| flow_violations | <= 0 | 0 (router 0, antenna nets 0, DRC 0; 13 chip-level density items listed apart, signoff/pending) | clkgen_flow, same run | met |
| cmfb_rail_start, cmfb_rail_settled (project's own) | <= 1000 us; settled | 10.0-10.1 us from either rail; settled in each run | cmfb_rail bench, 2 rails a corner | met |
| model_gain_db (project's own) | 40 +- 0.3 dB at typ | 40.07 dB | model bench, typ | met |
| sum_cm (project's own) | summing nodes' mean - VCMI within +-5 mV | 1.91 / 1.01 / 3.57 mV | gain bench, last 0.5 ms | met |
| offset_settle (project's own) | <= 0.25 uV a sample | 0.0001-0.015 uV over the 90 samples | offset bench, the change between its last two 10-period windows | met |
| noise_margin (project's own) | <= 27 nV/rtHz, every corner | 19.2 / 16.9 / 23.6 nV/rtHz | noise bench | met |
| noise_lv (project's own) | <= 27 nV/rtHz at ff / 85 C / 1.08 V | 25.1 nV/rtHz | noise bench, fast_hot at vdd = 1.08 V | met |
| full_scale_thd (project's own) | THD <= -60 dB at 7.5 mV peak | -77.7 / -72.2 / -78.7 dB | gain bench at 7.5 mV, no mismatch | met |
| startup_gain (project's own) | <= 1000 us | none in any run: at the 1.2 ms record's end the gain still moves by 0.79-0.97 / 0.59-0.74 / 0.74-0.88 dB over the last 0.1 ms of window starts; last 1 kHz period 39.11-39.44 / 39.61-39.83 / 39.50-39.66 dB | startup_sig bench, from VDD = 0 with 3 mV at 1 kHz, 2 mismatch samples a corner | missed (signoff/pending) |
| startup_sum (project's own) | <= 1000 us | none at typ and slow_cold (12.2-12.4 / 30.9-31.4 mV below VCMI at 1.2 ms); 872 and 876 us at fast_hot | the same runs | missed (signoff/pending) |
| offset_stretch (stretch) | 5 uV | 3.15 / 2.50 / 4.87 uV | offset bench | met (stretch) |
| noise_stretch (stretch) | 20 nV/rtHz | 23.6 nV/rtHz at fast_hot (19.2 at typ, 16.9 at slow_cold) | noise bench | not met (stretch, gates nothing) |

Planted faults, each a patch on a copy (signoff's faults check, same runs): drv_qn built inverting
(tests/faults/drv_qn_inverting.patch, cell and layout) is caught by cmfb_rail_settled (the
outputs rail, settled = 0); cnet's Cfb built of two units (cnet_cfb_doubled.patch) moves the
model's gain out of model_gain_db's limits; the quad phases decoded a clock late
(clkgen_q_edge.patch) fails logic_bench; a quad_n diffusion column on the wrong fold node
(quad_n_source_swap.patch) fails LVS in the core configuration. The model's long records (1 kHz
spectra at 10 and 3 mV over 100 ms, the output ripple, the quads' residual offset) are in
doc/model_records.md (`make model`, typ; recorded before the noise-margin redesign). The
operating points at every corner and crossing are in Operating points, and the design review's
findings with their runs in the design review table (both in doc/).

### Start-up with a signal, and linearity

The start-up rows run benches/startup_sig.sp: from VDD = 0 with the 10 us supply ramp and IREF
ramping with it, a 3 mV peak, 1 kHz input and two fixed-seed mismatch samples a corner, over
1.2 ms (meas/startup_sig.py). The gain is read over one-period windows stepped by a chopping
period and counts as settled only when it stays within 0.1 dB of the last period for 0.1 ms of
window starts (Design failures, 38). While the summing nodes charge through Rb from 0 V the gain
is low, so it settles with the summing nodes (time constant about 0.3 ms at typ), not with the
outputs' common mode. Neither start-up row can pass without the fast start (sprquad
architecture, Beyond the specification: modes).

The linearity sweep (`make linearity`, doc/linearity.md: the gain bench at 3, 5, 7.5 and 10 mV
peak at the three corners, no mismatch, run before the noise-margin redesign) read THD of
-88.2 / -83.2 / -76.5 / -54.8 dB at typ, -90.2 / -85.7 / -71.2 / -43.9 dB at slow_cold and
-87.9 / -83.4 / -77.0 / -60.0 dB at fast_hot, H3 nearly all of it (H2 below -113 dBc). The full
scale is 7.5 mV peak at 40 dB (0.75 V peak differential at the outputs), the largest amplitude of
the sweep with THD <= -60 dB at every corner: at 10 mV the outputs reach 0.046 V at slow_cold. The
row full_scale_thd holds it in CI (figures above, after the redesign). The sweep has no
mismatch, so the ripple that the input pair's offset adds at the outputs is not in these figures.

## Layout of the core

One Magic script, layout/core.tcl, draws the core a block a procedure with the kit's device
generators (`make layout`, a few seconds, part of `make build`; GDS in build/layout/): chop_tg,
drv_ch, ota_in, quad_n, quad_p, drv_qn and drv_qp. Each is checked alone by `signoff run
signoff/sprquad_core.toml` (kind analog: the kit's KLayout DRC, Magic extraction and netgen LVS
against cells/*.sp, and a bench of its own on the extracted netlist at typ, slow_cold and
fast_hot), and every row of signoff/sprquad.toml simulates their extracted netlists
(capacitance only; signoff's extraction with each block's parallel fingers merged by `make
merged`, the cells' `extracted` key there: Design failures, 28). Figures of the core run of
that clean-clone `.ci/run` (extracted, typ / slow_cold / fast_hot):

| block | size (um) | DRC / LVS | row | limit | figure |
|---|---|---|---|---|---|
| chop_tg | 31.00 x 20.75 | clean / match | chop_ron_in, one gate at 0.5 V | <= 1000 Ohm | 62.7 / 394.1 / 31.2 Ohm |
| | | | chop_ron_fb, one gate at VDD/2 | <= 1000 Ohm | 107.3 / 853.5 / 44.0 Ohm |
| | | | chop_coupling, a phase line's coupling to b_p less b_n (R13) | <= 0.1 fF | 1e-4 fF at each |
| drv_ch | 27.00 x 11.44 | clean / match | drv_gap, non-overlap at the gates | 250 to 375 ns | 311.98 / 311.97 / 311.99 ns |
| | | | drv_edge, slowest 10-90% edge | <= 2 ns | 0.24 / 0.34 / 0.19 ns |
| ota_in | 121.81 x 58.10 | clean / match | ota_g0_fold | <= 1 uS | 0.360 / 0.266 / 0.525 uS |
| | | | ota_g0_load | <= 1 uS | 0.581 / 0.573 / 0.712 uS |
| | | | ota_gm1 | >= 250 uS | 403 / 466 / 337 uS |
| quad_n | 25.70 x 11.80 | clean / match | quad_n_cp, Cp on a fold node | <= 350 fF | 81.3 / 87.2 / 79.0 fF |
| | | | quad_n_gap, a fold node's deepest fall at a swap | <= 87 mV | 64.2 / 67.7 / 56.6 mV |
| quad_p | 45.36 x 12.42 | clean / match | quad_p_cp, Cp on a load node | <= 350 fF | 237.8 / 241.4 / 232.1 fF |
| | | | quad_p_gap, a load node's highest rise at a swap | <= 52 mV | 31.7 / 28.7 / 34.0 mV |
| drv_qn | 24.20 x 12.61 | clean / match | drv_qn_ov1 / ov2, gate overlap at each swap, rails from the bias block | 1 to 3 ns | 1.43 / 1.61 / 1.36 and 1.39 / 1.58 / 1.35 ns |
| drv_qp | 29.04 x 17.11 | clean / match | drv_qp_ov1 / ov2 | 1 to 3 ns | 2.07 / 2.42 / 1.88 and 2.11 / 2.44 / 1.90 ns |

The gap rows read the switched nodes themselves (benches/core_quad_gap.sp, meas/quadgap.py):
each node is fed its 3 uA alone, and a node left with no conducting quad device moves at that
current over its Cp. Their limits are the coupling seen with 2 to 6 ns of extra overlap plus what
0.1 ns of gap adds (the bench's header; corners/quad_skew.toml skews a driver to show that a gap
reads over them, Design failures, 36). The drivers' bench takes VCASN and VCASP from the bias
block: 9-10 mV and 22-23 mV of ripple over a period.

The kit's two rules measured by the project's own tools/kitrules.py over all seven blocks (make
kitrules-check, part of make test): LU.b worst distance 12.6 um against 20 um (chop_tg), space
beside a wide line 0.08 um above the rule at worst (Metal1 in ota_in). signoff voids a command
bench that reads no netlist, so its two rows in the core configuration stay open with 'tool:'
reasons in signoff/pending, and the make target holds the limits in their place. The planted
layout fault (tests/faults/quad_n_source_swap.patch: a quad_n diffusion column on the wrong fold
node) fails LVS in the core configuration's faults check.

Matching: the input pair in two rows of twenty two-finger units, a b b a ... over b a a b ..., one
centroid, dummies at the row ends; its cascodes in four mirrored wells; the sinks, their
cascodes and the loads each interleaved with dummies at the row ends (the sinks in one row of
twenty fingers, a b a b ..., on one centroid); each quad's sixteen fingers in one
row, A B C D D C B A (both pairs on one centroid); the drivers' two lanes mirror images; chop_tg's
four gates alike, phase trunks on one side and signal trunks on the other. Pictures:
doc/layout_*.png (`make layout-png`, KLayout).

## The clock generator through the OpenROAD flow

flow/clkgen.sh takes rtl/clkgen.sv through the kit's stock OpenROAD-flow-scripts
($FLOW_HOME, platform ihp-sg13g2, sg13g2_stdcell; flow/config.mk) to a routed block with fill
cells and the flow's metal fill: read_slang (SYNTH_HDL_FRONTEND = slang), the 6.4 MHz clock and
20% of its period for rst_n and the four phases outside the block (flow/clkgen.sdc), repair at
the slow and fast corners (CORNERS = slow fast), tracks on the cells' grid, the router's seed
fixed, then the flow's KLayout DRC (make drc). openroad then times 6_final.odb with the flow's
SPEF at each corner alone (flow/sta.tcl) and tools/flow_figures.py reads the figures. Figures
of `signoff sim signoff/sprquad.toml clkgen_flow --corner typ` (71 s on 3 cores, NUM_CORES=3):
39 cells (10 flops) on a 60 um core, setup slack 92.59 ns at 1.08 V / 125 C (the output
budget binds), hold slack 0.144 ns at 1.32 V / -40 C (a flop-to-flop path; the flow put a delay
cell on rst_n for its removal check), no router, antenna or DRC violation. The deck's global
density and 800 um window rules (13 items) judge the whole chip after its fill, which a lone
100 um block can't reach (Design failures, 31): they are listed in build/flow/figures.log and
not counted. Picture of that run's GDS (Metal1 to Metal5 and the devices; the TopMetal power
ring left out): doc/clkgen_flow.png (`make flow-png`).

## Commands

- `make typ`: the whole amplifier at 27 C, chopped at 100 kHz, with the clock generator
  co-simulated: the gain bench at the typical corner (`signoff sim signoff/sprquad.toml gain
  --corner typ`); prints its figures (gain against the pins and against the source in series
  with the bridge, phase, H2, H3 and THD, the outputs' extremes, the summing nodes against VCMI,
  the quads' gate overlap and gap, the fold nodes' dip).
- `make test`: builds everything from source (the clock generator for ngspice through Verilator,
  and for Icarus; its bench for both; the core's layout), runs the scripts' tests (pytest),
  holds the kit-rule figures (make kitrules-check), runs `signoff run` whole on each configuration in signoff/, and
  prints signoff/pending. `.ci/run` installs what these use, calls it and prints its wall time.
- `make corners` (outside CI): each block's shortest bench at typ, slow_cold, fast_hot and the
  crossings of corners/sprquad_x.toml, the offset row with 10 fixed-seed samples at the
  crossings, and the drawn blocks' benches there (corners/sprquad_core_x.toml); writes
  doc/corners.md (tools/corners_md.py) with every result, failures too.
- `make clkgen-bench`: the clock generator's self-checking bench (tb/clkgen_tb.sv) and its reset
  test from time zero (tb/clkgen_reset_tb.sv), each in Icarus and Verilator (~20 s to build, runs
  in ms); prints `failures = N` and `reset_failures = N` (bench clkgen_bench, rows logic_bench and
  logic_reset), logs in build/clkgen_tb/.
- `make flow`: the clock generator through the OpenROAD flow (flow/clkgen.sh, about a minute;
  the bench clkgen_flow runs the same script); prints setup_slack_ns, hold_slack_ns and
  violations; output in build/flow/. NUM_CORES sets its cores (default: nproc). `make
  flow-png` redraws doc/clkgen_flow.png from its GDS (outside CI).
- `make model` (outside CI; its binary is part of `make build`): the real-number model of sprquad
  (model/sprquad.sv, Verilator) at the typical corner: the model bench (`signoff sim
  signoff/sprquad.toml model --corner typ --out build/model/typ`: block runs on the extracted
  core give the model's parameters, then the model and the transistors run the gain row's
  signal), then, from that run's parameter file, the model's 1 kHz spectrum with 10 and 3 mV peak
  over 100 ms, its output ripple and the quads' residual offset (tools/model_records.py):
  doc/model_spectrum.png, doc/model_ripple.png, doc/model_records.md.
- `make linearity` (outside CI): the gain bench at 3, 5, 7.5 and 10 mV peak at typ, slow_cold
  and fast_hot without mismatch (`signoff sim signoff/sprquad.toml gain --at vsig=...`, JOBS
  runs at once; the twelve 1.2 ms runs took 32 minutes one at a time); writes doc/linearity.md
  (tools/linearity_md.py) with every figure, its run, and the largest amplitude with THD <=
  -60 dB at every corner.
- `make datasheet` (outside CI): doc/datasheet.md and its plots (doc/ds_*.png) from the last
  whole sign-off run that `make signoff` (or `make test`) left in build/signoff/ and from
  doc/model_records.md; reruns nothing (tools/datasheet.py, tools/ds_plots.py; matplotlib).
- `signoff sim -j 2 corners/quad_skew.toml core_quad_skew --corner typ --at skew=0,1n,2n,6n`
  (outside CI): the quads' gap bench with one driver of each kind skewed, so that one quad gets
  skew more overlap and the other skew less. It set the limits of the rows quad_n_gap and
  quad_p_gap (benches/core_quad_gap.sp) and shows that they see a gap (Design failures, 36).
- `make layout`: the drawn blocks of the core (layout/core.tcl in Magic, headless) into
  build/layout/BLOCK.gds; `signoff run signoff/sprquad_core.toml` checks them. `make layout-png`
  redraws their pictures in doc/.

## Tools

- `signoff`, the sign-off tool of this machine: `signoff run signoff/sprquad.toml` judges every
  locked row of the specification on the project's benches. Its last line is the verdict: only
  SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list
  (signoff/pending), which is printed after it.
- ngspice 45 with its XSPICE code models and the script vlnggen; Verilator 5 (the clock generator
  in the decks, through d_cosim, and its bench); Icarus Verilog 13 (the bench and the reset test,
  four-state); GNU make, g++, patch.
- The IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2: sg13_lv MOS, cap_cmim, rhigh, rppd, and the
  standard cell sg13g2_buf_1 that drives the phases).
- Python 3.11 with numpy, pytest and klayout (meas/, tools/ and their tests); matplotlib for
  `make model`'s and `make datasheet`'s plots (make model installs it from pip when missing).
- OpenROAD 26Q2 with OpenROAD-flow-scripts in $FLOW_HOME, Yosys 0.69 with read_slang (the
  clock generator's flow).
- Magic 8.3 with the kit's setup (libs.tech/magic: its device generators draw the transistors);
  KLayout 0.30 for the layout pictures (signoff runs the kit's KLayout DRC and netgen itself).

## Where things are

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE (cnet.sp is generated by tools/gen_cnet.py); cells/sprquad.sp is the assembly |
| rtl/clkgen.sv | the clock generator |
| tb/ | the clock generator's self-checking bench (clkgen_tb.sv), its reset test from time zero (clkgen_reset_tb.sv) and the script that runs both in Icarus and Verilator and sums their failures (clkgen_bench.sh) |
| flow/ | the clock generator's OpenROAD flow: clkgen.sh (the script), config.mk (ORFS design configuration), clkgen.sdc, tracks.tcl and fastroute.tcl (routing tracks, layer adjustment), sta.tcl (one corner's timing of the routed block), png.py (its picture) |
| model/ | sprquad.sv, the real-number model of sprquad (its header derives its equations and names each parameter's block run), and tb_sprquad.sv, its bench around the clock generator (build/model/Vtb_sprquad) |
| layout/ | core.tcl (the core's blocks in Magic, a procedure each) and png.py (their pictures) |
| benches/ | plain ngspice decks, one per row group, and their shared includes (fixture, clock, held phase, DC-only path, operating-point and phase checks) |
| meas/ | Python measurement scripts run after the decks (quadgap.py: the quads' make-before-break from the nodes that they switch; startup_sig.py: the gain's and the summing nodes' settling from VDD = 0); model_bench.py, the command bench `model` (block runs, the model's parameter file, the model against the transistors) |
| tools/ | gen_cnet.py (writes cells/cnet.sp), merge_fingers.py (the drawn blocks' extracted netlists with parallel fingers merged, make merged), kitrules.py (the project's own measure of LU.b and the wide-line spaces on drawn layouts), corners_md.py (doc/corners.md), flow_figures.py (the flow's figures from its reports), model_records.py (the model's records and plots, make model), linearity_md.py (doc/linearity.md, make linearity), datasheet.py and ds_plots.py (doc/datasheet.md and its plots, make datasheet) |
| corners/ | the crossing configurations of `make corners` (they include signoff/'s, with more corners), and quad_skew.toml, the quads' gap bench with a driver skewed, run by hand |
| signoff/ | the sign-off configurations (sprquad.toml: the whole amplifier; sprquad_core.toml: the drawn core blocks), the locked limits (a copy) and the pending list |
| tests/ | the scripts' tests (test_flow_figures.py: the flow's report reader; test_model.py: the model and its bench; test_datasheet.py) and the clock generator bench's (test_clkgen_bench.py); tests/faults/ holds the planted faults (patches) |
| doc/ | datasheet.md (generated by make datasheet, with ds_*.png), model_records.md (the model's parameters at typ with their block runs, and its records; generated by make model), model_spectrum.png and model_ripple.png, design_review.rst (the design review's findings, each with its severity, fix and the test or run that covers it), failures.md (design failures, cause and fix), oppoints.md (operating points, g0, Cp and the quads' offset terms), linearity.md (generated by make linearity), corners.md (generated by make corners), layout_*.png (the drawn blocks), clkgen_flow.png (the routed clock generator) |
