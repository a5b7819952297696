* noise: in-band input noise of sprquad, bridge included, a labelled estimate (rows noise and
* noise_stretch): ngspice has no periodic noise analysis and its devices are silent in transient,
* so the estimate is the unchopped .noise density at f_chop (held phase 1: hold.inc, R8; DC-only
* operating-point path: dcpath.inc, R9; operating point printed and checked: oppoint.inc) plus,
* in power, both quads' indirect terms, a current 2 f_chop Cp Vn(f) at each in-band frequency
* (the switching-pair model of Darabi and Abidi, "Noise in RF-CMOS mixers: a simple physical
* model", IEEE JSSC, Jan. 2000), and their direct terms, g0 Vn(f) / 2 (design review R14:
* the node's conductance besides its quad turns the pair's noise into current), each referred
* to the input through the circuit: the output per ampere of differential current injected at
* o1p/o1n (h_iq) over the output per volt of the input source (h_vin), one .ac at f_chop each,
* and the dead-time factor (meas/noise.py). The post script
* (meas/noise.py) prints each part (bridge, CH_IN, Rb, OTA and the rest at f_chop, the OTA's
* devices split into thermal and flicker; each quad node's indirect and direct terms) and their
* sum, and the same two quad terms with the pairs' Vos (3 sigma) in place of Vn, in uV (the
* offset budget's lines; sprquad architecture, Budgets).
*   Cp: the capacitance on each fold and load node, Im(Y)/w at 100 MHz (far above the loops,
*       whose gain near 2 MHz made Im(Y) negative at slow_cold) from a 1 A AC current
*       injected into the node (schematic now: device junctions from w and ng, estimated wire).
*   Vn: the gate-referred noise of one quad device, from a replica of each quad cell biased at
*       the branch current (3 uA, common source, gate biased from its drain through 1 GH),
*       times sqrt(2) for the pair.
*   g0, gm1: from a second ota_in (xrep) on the amplifier's own bias nets, its inputs, fold and
*       load nodes held by bench sources at the amplifier's operating-point voltages: g0 of a
*       node is the in-phase AC current into it per volt there (inputs AC-grounded); gm1 is the
*       difference of the fold nodes' currents per volt of differential input, one input
*       device's gm. Node-level, so it reads a drawn ota_in's extraction as well as its
*       schematic (an extraction renumbers the devices). xrep's devices make noise only into
*       its ideal sources, and load the bias nets with gates alone.
* Cost at typ (whole sign-off run of the extracted core, 8 runs at once on 8 cores): three .noise and
* four one-point .ac analyses, 11 s.
.include fixture.inc
.include hold.inc
.include dcpath.inc
* Differential current at the quads' outputs o1p/o1n (AC only): the quads' terms are referred to
* the input by the output it makes against the output of the input source, at f_chop.
iq_p 0 xdut.o1p dc 0 ac 0
iq_n 0 xdut.o1n dc 0 ac 0 180
* Cp probes (AC only).
icp_fa 0 xdut.fa dc 0 ac 0
icp_fb 0 xdut.fb dc 0 ac 0
icp_la 0 xdut.la dc 0 ac 0
icp_lb 0 xdut.lb dc 0 ac 0
* Replica of quad_n: straight pair on (g1), fa and fb at 0 V; the device fa->o1p is the one read.
xqrn 0 0 rn_d1 rn_d2 rn_g 0 0 quad_n
irn_d1 vdd rn_d1 3u
vrn_d2 rn_d2 0 0.4
lrn_b rn_d1 rn_gb 1e9
crn_b rn_gb 0 1u
vqn_in rn_g rn_gb dc 0 ac 1
* Replica of quad_p: straight pair on (g1 low), la and lb at vdd; the device la->o1p is read.
xqrp vdd vdd rp_d1 rp_d2 rp_g vdd vdd quad_p
irp_d1 rp_d1 0 3u
vrp_d2 rp_d2 0 0.7
lrp_b rp_d1 rp_gb 1e9
crp_b rp_gb vdd 1u
vqp_in rp_g rp_gb dc 0 ac 1
* The replica of ota_in for gm1 and g0 (its sources are set in .control).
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
let r_sp = v(xdut.sp)
let r_sn = v(xdut.sn)
let r_fa = v(xdut.fa)
let r_fb = v(xdut.fb)
let r_la = v(xdut.la)
let r_lb = v(xdut.lb)
noise v(outp, outn) vtsp lin 1 100k 100k 1
* A one-point .noise (with a summary point, so each device's part is kept) makes one plot,
* noise1; each later .noise makes a spectrum and an integral.
setplot noise1
print all > noise_fchop.txt
noise v(rn_d1) vqn_in dec 10 1 10k
noise v(rp_d1) vqp_in dec 10 1 10k
setplot noise4
let vn_qn = noise2.inoise_spectrum * sqrt(2)
let vn_qp = noise4.inoise_spectrum * sqrt(2)
set wr_singlescale
set wr_vecnames
wrdata quad_vn.dat vn_qn vn_qp
* gm1 and g0 from the replica, its sources now at the amplifier's operating-point voltages
alter vrep_sp dc = op1.r_sp
alter vrep_sn dc = op1.r_sn
alter vrep_fa dc = op1.r_fa
alter vrep_fb dc = op1.r_fb
alter vrep_la dc = op1.r_la
alter vrep_lb dc = op1.r_lb
op
alter vtsp acmag = 0
alter vtsn acmag = 0
alter vrep_sp acmag = 0.5
alter vrep_sn acmag = 0.5
alter vrep_sn acphase = 180
ac lin 1 1k 1k
let gm1 = abs(real(i(vrep_fb) - i(vrep_fa)))
print gm1 > quad.txt
alter vrep_sp acmag = 0
alter vrep_sn acmag = 0
alter vrep_fa acmag = 1
ac lin 1 1k 1k
let g0_fa = -real(i(vrep_fa))
print g0_fa >> quad.txt
alter vrep_fa acmag = 0
alter vrep_fb acmag = 1
ac lin 1 1k 1k
let g0_fb = -real(i(vrep_fb))
print g0_fb >> quad.txt
alter vrep_fb acmag = 0
alter vrep_la acmag = 1
ac lin 1 1k 1k
let g0_la = -real(i(vrep_la))
print g0_la >> quad.txt
alter vrep_la acmag = 0
alter vrep_lb acmag = 1
ac lin 1 1k 1k
let g0_lb = -real(i(vrep_lb))
print g0_lb >> quad.txt
alter vrep_lb acmag = 0
let fchop = 1e5
print fchop >> quad.txt
alter vtsp acmag = 0
alter vtsn acmag = 0
alter icp_fa acmag = 1
ac lin 1 100meg 100meg
let cp_fa = imag(1 / v(xdut.fa)) / (2 * pi * 1e8)
print cp_fa >> quad.txt
alter icp_fa acmag = 0
alter icp_fb acmag = 1
ac lin 1 100meg 100meg
let cp_fb = imag(1 / v(xdut.fb)) / (2 * pi * 1e8)
print cp_fb >> quad.txt
alter icp_fb acmag = 0
alter icp_la acmag = 1
ac lin 1 100meg 100meg
let cp_la = imag(1 / v(xdut.la)) / (2 * pi * 1e8)
print cp_la >> quad.txt
alter icp_la acmag = 0
alter icp_lb acmag = 1
ac lin 1 100meg 100meg
let cp_lb = imag(1 / v(xdut.lb)) / (2 * pi * 1e8)
print cp_lb >> quad.txt
alter icp_lb acmag = 0
alter vtsp acmag = 0.5
alter vtsn acmag = 0.5
ac lin 1 100k 100k
let h_vin = abs(v(outp) - v(outn))
print h_vin >> quad.txt
alter vtsp acmag = 0
alter vtsn acmag = 0
alter iq_p acmag = 0.5
alter iq_n acmag = 0.5
ac lin 1 100k 100k
let h_iq = abs(v(outp) - v(outn))
print h_iq >> quad.txt
.endc
.end
