* oppoint.inc: operating point printed and checked, included in .control after op

* Held phase, as fractions of vdd
let held_c1 = v(c1) / vdd
let held_c2 = v(c2) / vdd
let held_q1 = v(q1) / vdd
let held_q2 = v(q2) / vdd
print held_c1 held_c2 held_q1 held_q2

* Node levels, voltages only: an extraction's renumbered devices read the same
let op_o1p = v(xdut.o1p)
let op_o1n = v(xdut.o1n)
let op_fa = v(xdut.fa)
let op_fb = v(xdut.fb)
let op_la = v(xdut.la)
let op_lb = v(xdut.lb)
let op_outp = v(outp)
let op_outn = v(outn)
let op_vcmo = v(xdut.vcmo)
let op_sp = v(xdut.sp)
let op_sn = v(xdut.sn)
let op_vcasn = v(xdut.vcasn)
let op_vcasp = v(xdut.vcasp)
let op_sink_vds = v(xdut.xota.ka)
let op_pair_vsd = v(xdut.xota.tail) - v(xdut.xota.da)
print op_o1p op_o1n op_fa op_fb op_la op_lb op_outp op_outn op_vcmo op_sp op_sn op_vcasn op_vcasp op_sink_vds op_pair_vsd
let op_qn_vds = min(op_o1p - op_fa, op_o1n - op_fb)
let op_qp_vds = min(op_la - op_o1p, op_lb - op_o1n)
print op_qn_vds op_qp_vds

* Stop on a wrong phase or a railed amplifier
* The error line voids the run, so no figure is printed from a dead amplifier.
let held_ok = (held_c1 gt 0.95) and (held_q1 gt 0.95) and (held_c2 lt 0.05) and (held_q2 lt 0.05)
let o1_ok = (op_qn_vds gt 0.15) and (op_qp_vds gt 0.15)
if held_ok = 0
  echo "Error: the phase is not held at c1 = q1 = 1, c2 = q2 = 0"
  quit
end
if o1_ok = 0
  echo "Error: a first-stage output leaves the quads' 0.15 V of Vds: the amplifier is railed"
  quit
end
