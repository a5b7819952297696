* model_ota: block run of the model bench (meas/model_bench.py; sprquad's real-number model,
* model/sprquad.sv): the OTA and the summing nodes of the whole amplifier, held in phase 1
* (hold.inc, design review R8) at the operating point of the DC-only path (dcpath.inc, R9),
* printed and checked (oppoint.inc). Not a sign-off bench of its own: the command bench `model`
* assembles it with the corner's header and netlist.
*   run 1  the differential input (vtsp, vtsn), 0.1 Hz to 100 MHz: A = vod / (v(sp) - v(sn)),
*          the OTA's forward gain from the summing nodes' difference, loaded as in the circuit
*          (as loop_dm's run 1): a0 = |A| at 0.1 Hz, fp_hz where |A| is 3 dB below it,
*          gbw_hz = a0 fp_hz, and f135_hz where the phase of A reaches -135 deg (the next pole,
*          printed only: the model keeps one pole)
*   run 2  a differential current into the outputs, inputs off (as loop_dm's run 2):
*          beta = |v(sp) - v(sn)| / |vod| at 100 kHz (Rb's admittance 1/200 of the
*          capacitances' there, Rfb Cfb's 1/75): Cfb / (Cin + Cfb + Cp_sum), Cp_sum the
*          summing node's capacitance besides Cin and Cfb, OTA input included
*   runs 3-6  Cp on each fold and load node: a 1 A AC current into the node, Im(1 / v) / w at
*          100 MHz (as the noise bench: everything on the node, quads, ota_in and wires)
*   run 7  gm1: a replica ota_in (xrep) on the amplifier's bias nets, its inputs, fold and load
*          nodes held at the amplifier's operating-point voltages (as the noise bench):
*          (i into fb - i into fa) per volt of differential input at 1 kHz, one input device's gm
* Figures: a0, fp_hz, gbw_hz, f135_hz, beta, cp_fa, cp_fb, cp_la, cp_lb (F), gm1 (S), and the
* operating point (oppoint.inc) with op_vcmo and op_vcmi, which the chopper block run takes.
* Cost at typ (extracted core, model bench): one operating point, a .ac sweep of 91 points and
* six one-point .ac, 6 s.
.include fixture.inc
.include hold.inc
.include dcpath.inc
iinj_p 0 outp dc 0 ac 0
iinj_n 0 outn dc 0 ac 0
* Cp probes (AC only)
icp_fa 0 xdut.fa dc 0 ac 0
icp_fb 0 xdut.fb dc 0 ac 0
icp_la 0 xdut.la dc 0 ac 0
icp_lb 0 xdut.lb dc 0 ac 0
* the replica of ota_in for gm1 (its sources are set in .control)
xrep rep_sp rep_sn rep_fa rep_fb rep_la rep_lb xdut.vbp_tail xdut.vbp_pc xdut.vbn_sink
+ xdut.vbn_sc xdut.vctl vdd 0 ota_in
vrep_sp rep_sp 0 dc 0 ac 0
vrep_sn rep_sn 0 dc 0 ac 0
vrep_fa rep_fa 0 dc 0 ac 0
vrep_fb rep_fb 0 dc 0 ac 0
vrep_la rep_la 0 dc 0 ac 0
vrep_lb rep_lb 0 dc 0 ac 0
.control
op
.include oppoint.inc
let op_vcmi = v(xdut.vcmi)
print op_vcmi
let r_sp = v(xdut.sp)
let r_sn = v(xdut.sn)
let r_fa = v(xdut.fa)
let r_fb = v(xdut.fb)
let r_la = v(xdut.la)
let r_lb = v(xdut.lb)
* run 1: the OTA's forward gain
ac dec 10 0.1 100meg
let a_fwd = (v(outp) - v(outn)) / (v(xdut.sp) - v(xdut.sn))
let a_db = db(a_fwd)
let a_ph = 180 / pi * cph(a_fwd)
let a0 = mag(a_fwd[0])
let a3 = db(a0) - 3
meas ac fp_hz when a_db=a3 fall=1
let gbw_hz = a0 * fp_hz
meas ac f135_hz when a_ph=-135 fall=1
print a0 fp_hz gbw_hz f135_hz
* run 2: the feedback factor
alter vtsp acmag = 0
alter vtsn acmag = 0
alter iinj_p acmag = 1u
alter iinj_n acmag = 1u
alter iinj_n acphase = 180
ac lin 1 100k 100k
let beta = mag(v(xdut.sp) - v(xdut.sn)) / mag(v(outp) - v(outn))
print beta
alter iinj_p acmag = 0
alter iinj_n acmag = 0
* runs 3-6: Cp of the switched nodes
alter icp_fa acmag = 1
ac lin 1 100meg 100meg
let cp_fa = imag(1 / v(xdut.fa)) / (2 * pi * 1e8)
print cp_fa
alter icp_fa acmag = 0
alter icp_fb acmag = 1
ac lin 1 100meg 100meg
let cp_fb = imag(1 / v(xdut.fb)) / (2 * pi * 1e8)
print cp_fb
alter icp_fb acmag = 0
alter icp_la acmag = 1
ac lin 1 100meg 100meg
let cp_la = imag(1 / v(xdut.la)) / (2 * pi * 1e8)
print cp_la
alter icp_la acmag = 0
alter icp_lb acmag = 1
ac lin 1 100meg 100meg
let cp_lb = imag(1 / v(xdut.lb)) / (2 * pi * 1e8)
print cp_lb
alter icp_lb acmag = 0
* run 7: gm1 from the replica at the amplifier's operating point
alter vrep_sp dc = op1.r_sp
alter vrep_sn dc = op1.r_sn
alter vrep_fa dc = op1.r_fa
alter vrep_fb dc = op1.r_fb
alter vrep_la dc = op1.r_la
alter vrep_lb dc = op1.r_lb
op
alter vrep_sp acmag = 0.5
alter vrep_sn acmag = 0.5
alter vrep_sn acphase = 180
ac lin 1 1k 1k
let gm1 = abs(real(i(vrep_fb) - i(vrep_fa)))
print gm1
.endc
.end
