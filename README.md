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

This is a first cut: the whole circuit works at the typical corner; corners, mismatch, most of the layout,
the real-number model and the logic's own bench and flow are not closed yet, and each open item
stands in signoff/pending.

## Block diagram

```
 bridge 4 x 2k at 1.0 V, test signal in series
 inp/inn --> CH_IN (chop_tg) --> cnet: Cin 100 x 200 fF --> sp/sn (summing nodes, Rb 15 MOhm to VCMI)
                                                              |
             ota_in: PMOS pair (tail 20 uA) --> fold nodes fa/fb (NMOS sinks 15 uA)
             quad_n (NMOS quad, gates from drv_qn, VSS..VCASN):   fa/fb --> o1p/o1n
             quad_p (PMOS quad, gates from drv_qp, VCASP..VDD):   la/lb --> o1p/o1n  (la/lb: PMOS loads, set by cmfb)
             stage2: NMOS common source, Miller Cc 15 pF + Rz --> outp/outn (2 pF ADC load each)
             cmfb: rhigh sense of outp/outn vs VCMO --> vctl (gates of the OTA loads)
             bias: IREF 2 uA --> cascoded mirrors, replicas: VCASN, VCASP, VCMI, VCMO = VDD/2
 outp/outn --> CH_FB (chop_tg) --> Rfb 106 kOhm + Cfb 200 fF --> sp/sn
 CLK 6.4 MHz (event domain) --> clkgen (rtl/clkgen.sv, d_cosim) --> kit buffers --> c1 c2 (drv_ch) q1 q2 (drv_qn, drv_qp)
```

## Results

First cut, schematic (transistor-level cells with estimated wire loads; the core is not assembled from its drawn blocks yet), from
`signoff run signoff/sprquad.toml` (benches in benches/, figures from meas/ scripts or ngspice
`meas`). Figures at slow_cold and fast_hot and over mismatch are the same run's.

| row | limit | figure | run | state |
|---|---|---|---|---|
| func_typ | 40 +- 0.3 dB at typ | 40.00 dB (phase -2.7 deg) | gain bench, typ, schematic, clock generator co-simulated | met |
| gain | 40 +- 0.3 dB, every corner (extracted core) | 40.00 / 39.98 / 39.95 dB (typ / slow_cold / fast_hot) | gain bench, schematic: no extracted core yet | met on the schematic |
| offset | \|mean\| + 3 sigma <= 25 uV | 222 / 246 / 193 uV (typ / slow_cold / fast_hot) | offset bench, 30 mismatch samples a corner, schematic; 6 of 90 runs stopped | missed: pending |
| psrr_lf | >= 80 dB at 1 kHz | 81.0 to 114 dB | psrr_lf bench, 5 samples a corner, schematic; 6 of 15 runs stopped | pending |
| psrr_chop | >= 55 dB at f_chop + 1 kHz | 73.8 to 97.6 dB | psrr_chop bench (1 kHz alias), 5 samples a corner, schematic; 6 of 15 runs stopped | pending |
| bw | >= 10 kHz | 22.8 to 23.7 kHz | loop_dm bench, held phase, 3 corners, schematic | met |
| pm_dm | >= 60 deg | 92.5 to 93.0 deg | loop_dm bench, 3 corners, schematic | met |
| pm_cm | >= 60 deg | 73.8 (fast_hot) to 102.6 deg | loop_cm bench, 3 corners, schematic | met |
| startup | <= 1000 us | 16.3 us (slow_cold), 14.4 us (fast_hot) | startup bench, schematic; the typ run stopped | pending |
| noise | <= 30 nV/rtHz (estimate) | 27.1 / 24.6 / 30.4 nV/rtHz | noise bench: .noise at f_chop plus the quads' indirect terms (schematic Cp) | missed at fast_hot: pending |
| idd | <= 120 uA at typ | 56.0 uA | supply bench, typ, schematic | met |
| model_gain, logic_bench, logic_reset, flow_setup, flow_hold, flow_violations | | not built yet | | pending |
| offset_stretch, noise_stretch (stretch) | 5 uV, 20 nV/rtHz | see offset, noise | | not met |

The planted fault (tests/faults/drv_qn_inverting.patch: drv_qn built inverting) is caught: with
it, func_typ reads -6.57 dB. Figures are from the fourth whole sign-off run (schematic); "stopped"
runs are ngspice's "timestep too small" at a phase edge (Design failures, 9). The operating points
at every corner are in Operating points, and the design review's findings with their runs in the
Review table (both in docs/).

## Layout of the core

One Magic script, layout/core.tcl, draws the core a block a procedure with the kit's device
generators (`make layout`, about 1 s, part of `make build`; GDS in build/layout/). Drawn so far:
the choppers and their driver, both quads and their drivers. Each is checked alone by `signoff run
signoff/sprquad_core.toml` (kind analog: the kit's KLayout DRC, Magic extraction and netgen LVS
against cells/*.sp, and a bench of its own on the extracted netlist at typ, slow_cold and
fast_hot). Figures from that run (SIGNOFF OPEN: drv_qp's overlap at fast_hot is pending; 27 s wall
with -j 2):

| block | size | DRC / LVS | row | limit | typ / slow_cold / fast_hot (extracted) |
|---|---|---|---|---|---|
| chop_tg | 31.00 x 20.75 um | clean / 8 devices, 10 ports match; wiring 195 fF | chop_ron_in (one gate at 0.5 V) | <= 1000 Ohm | 62.7 / 394.1 / 31.2 Ohm |
| | | | chop_ron_fb (one gate at VDD/2) | <= 1000 Ohm | 107.3 / 853.5 / 44.0 Ohm |
| drv_ch | 27.00 x 11.44 um | clean / 28 devices, 8 ports match; wiring 41 fF | drv_gap (non-overlap at the gates) | 250 to 375 ns | 311.98 / 311.97 / 311.99 ns |
| | | | drv_edge (slowest 10-90% edge) | <= 2 ns | 0.24 / 0.34 / 0.19 ns |
| quad_n | 25.76 x 11.86 um | clean / 4 devices, 7 ports match; wiring 39 fF | quad_n_cp (Cp on fa, one device on, one off) | <= 350 fF | 83.9 / 89.3 / 81.3 fF |
| quad_p | 45.36 x 8.42 um | clean / 4 devices, 7 ports match; wiring 64 fF | quad_p_cp (Cp on la, one device on, one off) | <= 350 fF | 148.0 / 148.9 / 146.8 fF |
| drv_qn | 24.20 x 12.64 um | clean / 20 devices, 7 ports match; wiring 31 fF | drv_qn_ov1, drv_qn_ov2 (overlap at the gates, swap to phase 1, 2) | 1 to 3 ns | 1.43 / 1.63 / 1.36 ns; 1.41 / 1.60 / 1.35 ns |
| | | | drv_qn_nogap (higher gate's lowest level / VCASN) | >= 0.5 | 0.991 / 0.985 / 0.995 |
| drv_qp | 28.62 x 12.64 um | clean / 24 devices, 7 ports match; wiring 34 fF | drv_qp_ov1, drv_qp_ov2 | 1 to 3 ns | 1.31 / 2.00 / 0.80 ns; 1.32 / 2.01 / 0.80 ns: missed at fast_hot (Design failures, 18) |
| | | | drv_qp_nogap (lower gate's depth below VDD / (VDD - VCASP)) | >= 0.5 | 0.884 / 0.979 / 0.719 |

Benches: core_chop_tg (operating point, gates held from the rails through 1 kOhm),
core_drv_ch (transient, c1/c2 through kit buffers, both choppers and their wire estimates as
load), core_quad (Im(Y)/w at 100 MHz on fa and la, each quad biased at the corner's operating
point of the amplifier, which the corners of signoff/sprquad_core.toml carry from the loop_dm
bench) and core_drv_q (transient, complementary q1/q2 through kit buffers, each driver into its
own quad so biased and the 10 fF wire estimates). Pictures: docs/layout_BLOCK.png for each block
(`make layout-png`, KLayout, from the GDS of `make layout`). chop_tg: phase trunks (Metal2) on
the south side, signal trunks (Metal3) on the north, b side outermost; NMOS west, PMOS east in one
well, each row a dummy at both ends and four alike gates between (gate order ph1 ph2 ph2 ph1); tie
rows across both. In the extracted chop_tg each phase couples equally to b_p and b_n (ph1 0.534
fF, ph2 0.433 fF to each, equal to 0.1 aF).

Quads: each quad is one row of fingers on one Activ (8 x 8u for quad_n, 16 x 4u for quad_p, L 2
um), neighbouring fingers sharing their diffusion column, in the order A B C D D C B A (A, B the
two devices on fa or la; C, D those on fb or lb; quad_p repeats it): all four devices share one
centroid and each has as many fingers of one orientation as of the other. fa and fb (la and lb)
have the same columns and equal Metal3 trunks over the row; a one-finger dummy at each row end,
tie rows north and south (P+ on vss for quad_n; N+ on vdd in the well for quad_p, whose cell has
no substrate port, so it has no P+ tie and no N+ outside its well). g1 is joined at the north
ends of its fingers and g2 at the south ends, by the same stubs and vias onto Metal2 trunks of
the row's length: mirror images across the row. Extracted quad_n: fa and fb carry 5.53 fF of
wiring each and read the same Cp to 0.001 fF; g1-fa 1.146 fF = g2-fb, g1-fb 1.154 fF = g2-fa;
g1 and g2 to vss 9.73 and 9.64 fF. Drivers: one row as drv_ch, the lane that makes g2 west of the
centre and its mirror image (g1) east, device for device and wire for wire; only the two cross
wires d1 and d2 run on neighbouring tracks (3.6 and 4.1 fF in drv_qn), so the overlaps at the two
swaps differ by 23 ps in drv_qn (1.43 / 1.41 ns) and 10 ps in drv_qp at typ. LU.b by
tools/kitrules.py on the GDS: the farthest N+ outside a well lies 5.4 um from a P+ tie in
quad_n and 3.4 um in each driver (limit 20 um). Still to draw:
ota_in (signoff/pending).

## Commands

- `make typ`: the whole amplifier at 27 C, chopped at 100 kHz, with the clock generator
  co-simulated: the gain bench at the typical corner (`signoff sim signoff/sprquad.toml gain
  --corner typ`); prints its figures (gain, phase, the quads' gate overlap and gap).
- `make test`: builds everything from source (the clock generator for ngspice through Verilator,
  and for Icarus), runs the measurement scripts' tests (pytest), runs `signoff run` whole on each
  configuration in signoff/, and prints signoff/pending. `.ci/run` installs what these use and
  calls it.
- `make layout`: the drawn blocks of the core (layout/core.tcl in Magic, headless) into
  build/layout/BLOCK.gds; `signoff run signoff/sprquad_core.toml` checks them. `make layout-png`
  redraws their pictures in docs/.

## Tools

- `signoff`, the sign-off tool of this machine: `signoff run signoff/sprquad.toml` judges every
  locked row of the specification on the project's benches. Its last line is the verdict: only
  SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list
  (signoff/pending), which is printed after it.
- ngspice 45 with its XSPICE code models and the script vlnggen; Verilator 5 (the clock generator
  in the decks, through d_cosim); Icarus Verilog 13; GNU make, g++, patch.
- The IHP SG13G2 kit under $PDK_ROOT (ihp-sg13g2: sg13_lv MOS, cap_cmim, rhigh, rppd, and the
  standard cell sg13g2_buf_1 that drives the phases).
- Python 3.11 with numpy and pytest (meas/ and its tests).
- Magic 8.3 with the kit's setup (libs.tech/magic: its device generators draw the transistors);
  KLayout 0.30 for the layout pictures (signoff runs the kit's KLayout DRC and netgen itself).

## Where things are

| path | what |
|---|---|
| cells/ | one block a file, hand-written SPICE (cnet.sp is generated by tools/gen_cnet.py); cells/sprquad.sp is the assembly |
| rtl/clkgen.sv | the clock generator |
| layout/ | core.tcl (the core's blocks in Magic, a procedure each) and png.py (their pictures) |
| benches/ | plain ngspice decks, one per row group, and their shared includes (fixture, clock, held phase, DC-only path, operating-point and phase checks) |
| meas/ | Python measurement scripts run after the decks |
| signoff/ | the sign-off configurations (sprquad.toml: the whole amplifier; sprquad_core.toml: the drawn core blocks), the locked limits (a copy) and the pending list |
| tests/ | the scripts' tests; tests/faults/ holds the planted faults (patches) |
| docs/ | review.md (the design review's findings and the run that answers each), failures.md (design failures, cause and fix), oppoints.md (operating points) |
