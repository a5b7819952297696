# Design failures

Each failure met while building sprquad, with its cause and its fix. A limit still missed is
recorded here as an attempt (three recorded attempts before a row may be left out of reach);
figures name the run that made them. "Schematic" means transistor-level cells with estimated wire
loads; nothing is drawn yet.

## Offset

### 1. Residual offset about 200 uV, not 25 uV (attempt 1 of the offset row)
- Seen: offset bench, typ, one mismatch sample (seed 3), schematic: the differential output
  averages 19.6 to 21.9 mV over whole chopping periods from 50 us to 300 us, about 200 uV at the
  input, steady within 4 uV (settle_uv), with 375-700 mV of triangle ripple still decaying.
- Not the ripple: the same bench at typ without mismatch, with 100 pA injected into one summing
  node (a 1.5 mV DC error at the OTA input, 670 mV of ripple), leaves 17 uV at 100 us falling to
  3 uV at 1.1 ms.
- Cause: the quads' Vos acting on the fold nodes' output conductance, case 1 of the second review
  (Review table, R12). Each half period the fold node moves by the quad pair's Vos, and the
  conductance g0 on it turns that into a current that the quad steers as DC: offset
  = g0 Vos / (2 gm1) a node. Operating point at typ (loop_dm deck's circuit): the sink's gds is
  10.5 uS (15 uA at Vds 0.21 V, at the edge of saturation), the input device's 0.8 uS, so
  g0 = 11.3 uS against gm1 = 252 uS: 0.022 Vos a fold node, 45 uV for Vos(1 sigma) = 2.0 mV, and
  63 uV (1 sigma) for both; 3 sigma about 190 uV, as seen. The load nodes add 7.6 uV (1 sigma)
  each (gds 2.5 uS, Vos 1.6 mV).
- Fix (next step, corners and mismatch): g0 at the fold nodes about 20 times lower, with the
  quads' Vos and Cp set together: the sinks out of the knee (longer L, lower current density,
  or cascoded), a fold node with more Vds where the stage-2 level allows, and larger quads if the
  350 fF Cp bound still holds. The row stays in signoff/pending meanwhile.

## Clock generator co-simulation

### 2. Icarus through d_cosim prints an error line at every rejected analog step
- Seen: gain bench, typ, 1.2 ms with the clock generator in Icarus (d_cosim, ivlng): 673 lines
  "Error: time reversal ... in Icarus Shim VPI!"; the sign-off tool voids a run whose log holds an
  error line.
- Cause: d_cosim cannot abandon a time step; its Icarus shim complains whenever ngspice backs up
  after Icarus has run to the end of the rejected step.
- Fix: in the decks the same RTL runs through d_cosim built by Verilator (ngspice's vlnggen);
  Verilator's shim keeps no time of its own. The same 0.2 ms run gave the same output to 7 digits
  and the same 8405 time points either way. Icarus keeps the reset test of the logic.

### 3. Clock edges lost or repeated with 1 us time steps
- Seen: a diagnostic run of the offset bench (typ, mismatch seed 3, 80 us, steps up to 1 us): the
  chopper phases changed after 4.06 to 4.84 us instead of 5.00 us, and c1 and c2 both high for
  625 ns at once, shorting the outputs through CH_FB (vod stuck at 0.2 mV).
- Cause: with one analog step spanning more than one edge of the 156 ns clock, d_cosim dropped or
  repeated clock edges.
- Fix: every transient bench limits its step to 50 ns; the same run then kept every interval at
  5.000 us (4.999 to 5.001), at 12% more run time. Every transient bench also checks, in
  benches/phasecheck.inc, that c1's rising edges stay a whole number of periods apart (within
  10 ns) and voids the run otherwise.

## Operating point and bias

### 4. Fold nodes at 0.11 V
- Seen: core operating point at typ (choppers held, DC loop through a bench path): VCASN 0.379 V,
  fold nodes 0.113 V, so the sinks had 0.11 V of Vds.
- Cause: the VCASN diode (1u/2u at 2 uA) ran at too low a current density.
- Fix: 0.4u/3u: VCASN 0.516 V, fold 0.203 V, quad_n Vds 0.176 V (typ).

### 5. Output common mode 76 mV above VDD/2
- Seen: same run: output CM 0.676 V against VCMO 0.600 V.
- Cause: the tail gave 17.9 uA, not 20 (its diode replica sits at Vsd = Vsg, the tail at
  0.25 V), and the 1:5 load mirror gave 4.5:1 (the diode's larger Vsd), so the loads needed 1.23 uA
  of the cmfb pair's 1.87 uA.
- Fix: tail 22u (not 20u), loads 13u (not 10u): output CM 0.604 V at typ. The CM error over
  corners is for the next step.

### 6. A DC bench path from each output to its summing node latched the common mode
- Seen: the first DC-only bench path (1 MH from each output through a VCMI - VCMO source) gave an
  operating point with both outputs at 1.195 V and the input pair off.
- Cause: it tied the summing nodes' common mode to the outputs' common mode: output CM up, input
  CM up, the pair's current down, the sinks pull O1 down, output CM up: positive feedback.
- Fix: the path takes only the output difference: VCMI + (v(outn) - v(outp))/2 into sp through
  1 GH (benches/dcpath.inc), so neither common mode moves.

## Choppers and capacitor network

### 7. CH_IN at the Ron limit broke the gain budget's time-constant line
- Seen: chop_tg with Wn = 24u met Ron <= 1 kOhm (859 Ohm at VDD/2, slow_cold), but the
  time-constant mismatch with Rfb matched at typ read 0.57% at slow_cold against 0.25%.
- Cause: Ron rises eight times from typ to slow_cold while Rfb is matched at typ only.
- Fix: Wn = 40u (Wp = 48u for balanced injection): 0.20% at slow_cold, 0.05% at fast_hot
  (block runs, schematic).

### 8. Rb 16.4 MOhm instead of 15 MOhm
- Cause: the kit's resistor model subtracts its width correction (xw) inside the subcircuit and
  again in the model card, so w / l alone gives the wrong value.
- Fix: tools/gen_cnet.py sizes rhigh and rppd with length factors calibrated by simulation:
  Rb 15.00 MOhm, Rfb 106.17 kOhm at typ.

## Simulation

### 9. "Timestep too small" at the bridge node
- Seen: offset bench, typ, mismatch seed 3, reltol 1e-3, gear: ngspice stopped at 310.5 us, a c1
  edge, "trouble with node brp". reltol 1e-4 and rshunt 1e12 stopped at the same edge.
- Cause: the bridge outputs carried no capacitance of their own, only resistors and the ideal
  test-signal source, against the chopper's switched 20 pF.
- Fix: 1 pF on each bridge output (the sensor's, wiring and pad capacitance, which a real bridge
  has) in the fixture; the run then completed.
