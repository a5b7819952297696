* model_cnet: block run of the model bench (meas/model_bench.py; sprquad's real-number model):
* cnet alone, every terminal held by a bench source at its level in the amplifier (the input
* plates at the bridge's 0.5 V, the feedback side at VDD/2, the summing nodes and VCMI at
* {v_cmi}, the amplifier's VCMI from the model bench's OTA run). Each side apart:
*   cin_p     Im of the current into sp per volt on ip, over w, at 1 MHz (F)
*   cfb_p     from Z = 1 / (the current into sp per volt on fp) at 1 MHz, Z = Rfb + 1/(jwCfb):
*             cfb_p = -1 / (w Im Z) (F), rfb_p = Re Z (Ohm)
*   rb_p      Rb alone: 1 V at 1 Hz on sp over Re of the current that reaches vcmi, the other
*             terminals AC-grounded (Ohm); g_sp_p, Re of the whole admittance at sp there (S),
*             is printed beside it, so a leak from the summing node besides Rb shows
*             (Cin's admittance is 1/500 of Rb's there)
*   cp_cnet_p Im of that admittance over w at 1 MHz, less cin_p and cfb_p: cnet's own capacitance
*             on the summing node (wire estimate and plate parasitics), printed only: the model's
*             cp_sum comes from the amplifier's feedback factor, which holds it
* and the same for side n. Not a sign-off bench of its own.
* Cost at typ: one operating point and six one-point .ac of cnet (202 capacitors), under a second.
vip ip 0 dc 0.5 ac 0
vin in 0 dc 0.5 ac 0
vfp fp 0 dc {vdd / 2} ac 0
vfn fn 0 dc {vdd / 2} ac 0
vsp sp 0 dc {v_cmi} ac 0
vsn sn 0 dc {v_cmi} ac 0
vcm vcmi 0 dc {v_cmi} ac 0
xcnet ip in fp fn sp sn vcmi 0 cnet
.control
* plots ac1 (Cin), ac2 (Cfb, Rfb), ac3 and ac5 (Rb), ac4 and ac6 (the summing nodes at 1 MHz);
* each figure is printed in its own plot
op
alter vip acmag = 1
alter vin acmag = 1
ac lin 1 1meg 1meg
let cin_p = imag(i(vsp)) / 6.283185307179586e6
let cin_n = imag(i(vsn)) / 6.283185307179586e6
print cin_p cin_n
alter vip acmag = 0
alter vin acmag = 0
alter vfp acmag = 1
alter vfn acmag = 1
ac lin 1 1meg 1meg
let z_p = 1 / i(vsp)
let z_n = 1 / i(vsn)
let cfb_p = -1 / (6.283185307179586e6 * imag(z_p))
let cfb_n = -1 / (6.283185307179586e6 * imag(z_n))
let rfb_p = real(z_p)
let rfb_n = real(z_n)
print cfb_p cfb_n rfb_p rfb_n
alter vfp acmag = 0
alter vfn acmag = 0
alter vsp acmag = 1
ac lin 1 1 1
let rb_p = 1 / real(i(vcm))
let g_sp_p = real(-i(vsp))
print rb_p g_sp_p
ac lin 1 1meg 1meg
let cp_cnet_p = imag(-i(vsp)) / 6.283185307179586e6 - ac1.cin_p - ac2.cfb_p
print cp_cnet_p
alter vsp acmag = 0
alter vsn acmag = 1
ac lin 1 1 1
let rb_n = 1 / real(i(vcm))
let g_sp_n = real(-i(vsn))
print rb_n g_sp_n
ac lin 1 1meg 1meg
let cp_cnet_n = imag(-i(vsn)) / 6.283185307179586e6 - ac1.cin_n - ac2.cfb_n
print cp_cnet_n
.endc
.end
