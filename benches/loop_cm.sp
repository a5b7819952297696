* loop_cm: phase margin of the common-mode loop, .ac held in phase 1
.include fixture.inc
.include hold.inc
.include dcpath.inc
* Loop: output CM -> cmfb -> vctl -> OTA loads -> O1 -> stage 2 -> output CM
* Gain without breaking it, from a current injected at one point in each of two runs
iinj_p 0 outp dc 0 ac 1u
iinj_n 0 outn dc 0 ac 1u
iinj_c 0 xdut.vctl dc 0 ac 0
.param vsig = 0
.control
alter vtsp acmag = 0
alter vtsn acmag = 0
op
.include oppoint.inc
* Run 1, CM current into both outputs: g1 = v(vctl) / vcm, through sense, error amplifier and
* diode alone
ac dec 40 10 1g
let vcm1 = (v(outp) + v(outn)) / 2
let g1 = v(xdut.vctl) / vcm1
* Run 2, current into vctl: g2 = vcm / v(vctl), loads, quads and stage 2
alter iinj_p acmag = 0
alter iinj_n acmag = 0
alter iinj_c acmag = 1u
ac dec 40 10 1g
let vcm2 = (v(outp) + v(outn)) / 2
let g2 = vcm2 / v(xdut.vctl)
* T = -g1 g2: negative feedback, g1 < 0 and g2 > 0 at low frequency
let t_loop = -ac1.g1 * g2
let t_db = db(t_loop)
let t_ph = 180 / pi * cph(t_loop)
meas ac t_dc_db find t_db at=10
meas ac f_cross when t_db=0 fall=1
meas ac ph_cross find t_ph at=f_cross
* cph unwraps from the sweep's first point and can end a turn away: wrap into (-180, 180]
let pm_turns = 180 + ph_cross
let pm_deg = pm_turns - 360 * floor((pm_turns + 180) / 360)
let f_cross_mhz = f_cross / 1e6
print pm_deg f_cross_mhz t_dc_db
.endc
.end
