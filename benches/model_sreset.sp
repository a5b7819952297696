* model_sreset: block run of sreset for the model bench, RS high, terminals at VCMI
* Summing nodes and vcmi at v_cmi, the amplifier's VCMI from the OTA run
vdd vdd 0 dc {vdd}
vrs rs 0 dc {vdd}
vsp sp 0 dc {v_cmi} ac 0
vsn sn 0 dc {v_cmi} ac 0
vcm vcmi 0 dc {v_cmi} ac 0
xsr sp sn vcmi rs vdd 0 sreset
.control
op
* r_rs_p, r_rs_n (Ohm) at 1 Hz from the current that reaches vcmi: resistor and switch in series
alter vsp acmag = 1
ac lin 1 1 1
let r_rs_p = 1 / real(i(vcm))
print r_rs_p
alter vsp acmag = 0
alter vsn acmag = 1
ac lin 1 1 1
let r_rs_n = 1 / real(i(vcm))
print r_rs_n
.endc
.end
