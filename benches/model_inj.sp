* model_inj: block run of both choppers for the model bench, charge each swap moves onto sp/sn
vdd vdd 0 dc {vdd}
* Bridge as in fixture.inc, no test signal: inp = brp, inn = brn
vex vexc 0 dc {vexc}
rbr1 vexc inp 2k
rbr2 inp 0 2k
rbr3 vexc inn 2k
rbr4 inn 0 2k
cbr_p inp 0 1p
cbr_n inn 0 1p
* Outputs at VCMO, with the ADC's sampling capacitors
vop outp 0 dc {v_cmo}
von outn 0 dc {v_cmo}
xcadc_p outp 0 cap_cmim w=36.5u l=36.5u
xcadc_n outn 0 cap_cmim w=36.5u l=36.5u

* PHASES
* 100 ps logic edges into kit buffers, the amplifier's timing
* c1 falls at 0.5 us, 312.5 ns dead time, c2 high until 2.0 us, c1 again from 2.3125 us
vc1 c1_dig 0 pwl(0 {vdd} 0.5u {vdd} 0.5001u 0 2.3125u 0 2.3126u {vdd})
vc2 c2_dig 0 pwl(0 0 0.8125u 0 0.8126u {vdd} 2.0u {vdd} 2.0001u 0)
xbuf_c1 c1 c1_dig vdd 0 sg13g2_buf_1
xbuf_c2 c2 c2_dig vdd 0 sg13g2_buf_1
xdch c1 c2 ph1 ph1_b ph2 ph2_b vdd 0 drv_ch
* Phase wires, as cells/sprquad.sp estimates them
xcw_ph1 ph1 0 cparasitic c=20f
xcw_ph1_b ph1_b 0 cparasitic c=20f
xcw_ph2 ph2 0 cparasitic c=20f
xcw_ph2_b ph2_b 0 cparasitic c=20f

* CHOPPERS AND CNET
* As in cells/sprquad.sp: CH_FB takes outn on its a_p side
xchin inp inn cip cin ph1 ph1_b ph2 ph2_b vdd 0 chop_tg
xchfb outn outp fbp fbn ph1 ph1_b ph2 ph2_b vdd 0 chop_tg
xcnet cip cin fbp fbn sp sn vcmi 0 cnet
* Virtual grounds at VCMI, so no current flows in Rb
vcm vcmi 0 dc {v_cmi}
vvg_p sp vcmi dc 0
vvg_n sn vcmi dc 0

* Gear integration
* With trapezoidal steps the current into the 0 V sources rang at +-4.5 uA all through each
* phase, and integrals cut at a window's end read it: 1 -> 2 gave -13.5 fC a side in the first
* period and -3.3 fC in the second (typ, extracted choppers). Gear leaves a flat -6.33 nA.
.option method=gear
.save i(vvg_p) i(vvg_n)
.tran 0.1n 3u 0 2n
.control
run
* Steady current before the first swap, rhigh's leak from the summing node
* Taken out of each window, so the charges are the swaps' alone
meas tran i_dc_p avg i(vvg_p) from=0.1u to=0.4u
meas tran i_dc_n avg i(vvg_n) from=0.1u to=0.4u
* Charge (C) into each virtual ground, onto the summing node in the amplifier
* Windows from 0.1 us before c1 (c2) falls
* q_off: to mid dead time, where the quads swap, what sits on the floating island
* q_net: settled (tau ~21 ns), to 0.1 us before c2 falls or 0.6 us after c1 rises
meas tran w_off12_p integ i(vvg_p) from=0.4u to=0.65625u
meas tran w_off12_n integ i(vvg_n) from=0.4u to=0.65625u
meas tran w_net12_p integ i(vvg_p) from=0.4u to=1.9u
meas tran w_net12_n integ i(vvg_n) from=0.4u to=1.9u
meas tran w_off21_p integ i(vvg_p) from=1.9u to=2.15625u
meas tran w_off21_n integ i(vvg_n) from=1.9u to=2.15625u
meas tran w_net21_p integ i(vvg_p) from=1.9u to=2.9u
meas tran w_net21_n integ i(vvg_n) from=1.9u to=2.9u
let q_off12_p = w_off12_p - i_dc_p * 0.25625e-6
let q_off12_n = w_off12_n - i_dc_n * 0.25625e-6
let q_net12_p = w_net12_p - i_dc_p * 1.5e-6
let q_net12_n = w_net12_n - i_dc_n * 1.5e-6
let q_off21_p = w_off21_p - i_dc_p * 0.25625e-6
let q_off21_n = w_off21_n - i_dc_n * 0.25625e-6
let q_net21_p = w_net21_p - i_dc_p * 1.0e-6
let q_net21_n = w_net21_n - i_dc_n * 1.0e-6
print i_dc_p i_dc_n
print q_off12_p q_off12_n q_net12_p q_net12_n q_off21_p q_off21_n q_net21_p q_net21_n
let points = length(time)
print points
.endc
.end
