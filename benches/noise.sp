* noise: in-band input noise of sprquad with the bridge, a labelled estimate
.include fixture.inc
.include hold.inc
.include dcpath.inc
* Differential current at o1p/o1n, AC only: the quads' terms are referred to the input by the
* output it makes (h_iq) over the input source's (h_vin), at f_chop
iq_p 0 xdut.o1p dc 0 ac 0
iq_n 0 xdut.o1n dc 0 ac 0 180
* Cp probes, AC only
icp_fa 0 xdut.fa dc 0 ac 0
icp_fb 0 xdut.fb dc 0 ac 0
icp_la 0 xdut.la dc 0 ac 0
icp_lb 0 xdut.lb dc 0 ac 0
* VN REPLICAS
* Gate-referred noise of one quad device at the branch current (3 uA, common source, gate biased
* from its drain through 1 GH), times sqrt(2) for the pair
* quad_n: straight pair on (g1), fa and fb at 0 V; device fa->o1p read
xqrn 0 0 rn_d1 rn_d2 rn_g 0 0 quad_n
irn_d1 vdd rn_d1 3u
vrn_d2 rn_d2 0 0.4
lrn_b rn_d1 rn_gb 1e9
crn_b rn_gb 0 1u
vqn_in rn_g rn_gb dc 0 ac 1
* quad_p: straight pair on (g1 low), la and lb at vdd; device la->o1p read
xqrp vdd vdd rp_d1 rp_d2 rp_g vdd vdd quad_p
irp_d1 rp_d1 0 3u
vrp_d2 rp_d2 0 0.7
lrp_b rp_d1 rp_gb 1e9
crp_b rp_gb vdd 1u
vqp_in rp_g rp_gb dc 0 ac 1
* OTA REPLICA
* ota_in for gm1 and g0 on the amplifier's bias nets, its nodes held by bench sources at the
* operating point; sources set in .control. Node-level, so it reads an extraction (renumbered
* devices) as well as the schematic. Its devices make noise only into its ideal sources and
* load the bias nets with gates alone.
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
* Held-phase .noise at f_chop
* ngspice has no periodic noise analysis and its devices are silent in transient. meas/noise.py
* adds both quads' terms: at each switched node the direct term (g0 Vn / 2) and the indirect
* term (2 f_chop Cp Vn, the switching-pair model of Darabi and Abidi, "Noise in RF-CMOS mixers:
* a simple physical model", IEEE JSSC, Jan. 2000) add as amplitudes, the four nodes in power.
* A one-point .noise with a summary point keeps each device's part in one plot, noise1; each
* later .noise makes a spectrum and an integral.
noise v(outp, outn) vtsp lin 1 100k 100k 1
setplot noise1
print all > noise_fchop.txt
* Quad pairs' Vn in band
noise v(rn_d1) vqn_in dec 10 1 10k
noise v(rp_d1) vqp_in dec 10 1 10k
setplot noise4
let vn_qn = noise2.inoise_spectrum * sqrt(2)
let vn_qp = noise4.inoise_spectrum * sqrt(2)
set wr_singlescale
set wr_vecnames
wrdata quad_vn.dat vn_qn vn_qp
* gm1 and g0 from the replica at the amplifier's operating point
* g0: in-phase AC current into a node per volt there, inputs AC-grounded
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
* Cp (F) of each switched node, Im(1 / v) / w for 1 A AC at 100 MHz
* Far above the loops: their gain near 2 MHz made Im(Y) negative at slow_cold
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
* h_vin: output per volt of the input source at f_chop
alter vtsp acmag = 0.5
alter vtsn acmag = 0.5
ac lin 1 100k 100k
let h_vin = abs(v(outp) - v(outn))
print h_vin >> quad.txt
alter vtsp acmag = 0
alter vtsn acmag = 0
* h_iq: output per ampere of differential current at o1p/o1n
alter iq_p acmag = 0.5
alter iq_n acmag = 0.5
ac lin 1 100k 100k
let h_iq = abs(v(outp) - v(outn))
print h_iq >> quad.txt
.endc
.end
