* model_cnet: block run of cnet for the model bench, terminals at their levels in the amplifier
* Input plates at the bridge's 0.5 V, feedback side at VDD/2
* Summing nodes and vcmi at v_cmi, the amplifier's VCMI from the OTA run
vip ip 0 dc 0.5 ac 0
vin in 0 dc 0.5 ac 0
vfp fp 0 dc {vdd / 2} ac 0
vfn fn 0 dc {vdd / 2} ac 0
vsp sp 0 dc {v_cmi} ac 0
vsn sn 0 dc {v_cmi} ac 0
vcm vcmi 0 dc {v_cmi} ac 0
xcnet ip in fp fn sp sn vcmi 0 cnet
.control
* Plots: ac1 Cin, ac2 Cfb and Rfb, ac3 and ac5 Rb, ac4 and ac6 the summing nodes at 1 MHz
op
* Cin (F): Im of the current into sp per volt on ip, over w, 1 MHz
alter vip acmag = 1
alter vin acmag = 1
ac lin 1 1meg 1meg
let cin_p = imag(i(vsp)) / 6.283185307179586e6
let cin_n = imag(i(vsn)) / 6.283185307179586e6
print cin_p cin_n
* Cfb (F) and Rfb (Ohm) from Z = Rfb + 1/(jw Cfb), 1 MHz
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
* Side p
* rb_p (Ohm) at 1 Hz from the current that reaches vcmi
* g_sp_p (S), the whole admittance at sp: any leak besides Rb (Cin's is 1/500 of Rb's there)
alter vsp acmag = 1
ac lin 1 1 1
let rb_p = 1 / real(i(vcm))
let g_sp_p = real(-i(vsp))
print rb_p g_sp_p
* cp_cnet_p: cnet's own capacitance on sp at 1 MHz (wire estimate, plate parasitics)
* Printed only: the model's cp_sum comes from the amplifier's feedback factor
ac lin 1 1meg 1meg
let cp_cnet_p = imag(-i(vsp)) / 6.283185307179586e6 - ac1.cin_p - ac2.cfb_p
print cp_cnet_p
* Side n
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
