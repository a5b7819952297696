* model_ota: block run of the OTA and summing nodes for the model bench, held in phase 1
.include fixture.inc
.include hold.inc
.include dcpath.inc
iinj_p 0 outp dc 0 ac 0
iinj_n 0 outn dc 0 ac 0
* Cp probes, AC only
icp_fa 0 xdut.fa dc 0 ac 0
icp_fb 0 xdut.fb dc 0 ac 0
icp_la 0 xdut.la dc 0 ac 0
icp_lb 0 xdut.lb dc 0 ac 0
* Replica of ota_in for gm1, on the amplifier's bias nets; sources set in .control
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
* op_vcmo and op_vcmi go to the chopper block run
let op_vcmi = v(xdut.vcmi)
print op_vcmi
let r_sp = v(xdut.sp)
let r_sn = v(xdut.sn)
let r_fa = v(xdut.fa)
let r_fb = v(xdut.fb)
let r_la = v(xdut.la)
let r_lb = v(xdut.lb)
* Run 1: forward gain A = vod / (v(sp) - v(sn)), as loop_dm's run 1
* a0 = |A| at 0.1 Hz, fp_hz 3 dB below it, gbw_hz = a0 fp_hz; f135_hz (the next pole) is printed
* only, the model keeping one pole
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
* Run 2: feedback factor Cfb / (Cin + Cfb + Cp_sum), as loop_dm's run 2
* At 100 kHz Rb's admittance is 1/200 of the capacitances' and Rfb Cfb's term 1/75. Cp_sum is
* the summing node's capacitance besides Cin and Cfb, OTA input included.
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
* Runs 3-6: Cp (F) of the switched nodes, Im(1 / v) / w at 100 MHz for 1 A AC, as the noise
* bench (quads, ota_in and wires)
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
* Run 7: gm1 (S) from the replica at the amplifier's operating point, 1 kHz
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
