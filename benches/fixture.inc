* fixture.inc: bridge, supply, IREF and ADC load shared by every bench
* Defaults for a run by hand; the sign-off tool's corner parameters come last and win
.param vdd = 1.2 vexc = 1.0 iref = 2u
.param vdc = 0 vsig = 0 fsig = 1k vtone = 0 ftone = 1k v_start = {vdd} t_ramp = 1n

* SUPPLY
* Ramp, flat unless v_start and t_ramp are set, in series with the supply-rejection tone
* i(vdd) the analog supply current; vdd_clean feeds the logic's buffers
vramp vdd_clean 0 dc {v_start} pwl(0 {v_start} {t_ramp} {vdd})
vdd vdd vdd_clean dc 0 sin(0 {vtone} {ftone})

* BRIDGE
* Four 2k arms at vexc: each output at 0.5 V behind 1k
vex vexc 0 dc {vexc}
rbr1 vexc brp 2k
rbr2 brp 0 2k
rbr3 vexc brn 2k
rbr4 brn 0 2k
* 1 pF on each output: sensor, wiring, pad
* Without it ngspice stopped at a chopper edge with "timestep too small ... trouble with node
* brp" (offset bench, typ, sample 3, at 310 us).
cbr_p brp 0 1p
cbr_n brn 0 1p
* Test signal: vdc + vsig sin(2 pi fsig t) differential, half in series with each output
vtsp inp brp dc {vdc/2} sin({vdc/2} {vsig/2} {fsig}) ac 0.5
vtsn inn brn dc {-vdc/2} sin({-vdc/2} {-vsig/2} {fsig}) ac 0.5 180

* IREF with the reference's 100 MOhm
iiref vdd iref {iref}
rirefp vdd iref 100meg

* ADC sampling capacitors, 2 pF (36.5 um square)
xcadc_p outp 0 cap_cmim w=36.5u l=36.5u
xcadc_n outn 0 cap_cmim w=36.5u l=36.5u

.include ../cells/sprquad.sp
xdut vdd 0 inp inn outp outn iref c1 c2 q1 q2 rs sprquad
