* fixture.inc: what every sprquad bench shares (architecture, Benches and run cost).
* The bridge: four 2 kOhm arms excited at {vexc} (1.0 V): each output sits at 0.5 V behind 1 kOhm.
* The test signal in series with both bridge outputs: +vsig/2 on inp, -vsig/2 on inn, so the
* differential input is vsig sin(2 pi fsig t). The ADC's 2 pF sampling capacitor on each output.
* IREF {iref} from vdd into the bias pin, with 100 MOhm in parallel (the reference's output
* resistance). The supply: a ramp source vramp (flat at {vdd} unless a bench sets v_start and
* t_ramp, as the start-up bench does) in series with a tone source vdd that may carry vtone at
* ftone (supply-rejection benches); i(vdd) is the analog supply current. The node vdd_clean (the
* ramp without the tone) feeds the logic's buffers (clock.inc).
* Defaults for a run by hand; the sign-off tool's corner parameters come last and win.
.param vdd = 1.2 vexc = 1.0 iref = 2u
.param vsig = 0 fsig = 1k vtone = 0 ftone = 1k v_start = {vdd} t_ramp = 1n
vramp vdd_clean 0 dc {v_start} pwl(0 {v_start} {t_ramp} {vdd})
vdd vdd vdd_clean dc 0 sin(0 {vtone} {ftone})
vex vexc 0 dc {vexc}
rbr1 vexc brp 2k
rbr2 brp 0 2k
rbr3 vexc brn 2k
rbr4 brn 0 2k
* The bridge outputs' own capacitance (sensor, wiring and pad), 1 pF each: without it the bridge
* nodes carry no charge of their own and ngspice stopped at a chopper edge with "timestep too
* small ... trouble with node brp" (offset bench, typ, mismatch sample 3, at 310 us).
cbr_p brp 0 1p
cbr_n brn 0 1p
vtsp inp brp dc 0 sin(0 {vsig/2} {fsig}) ac 0.5
vtsn inn brn dc 0 sin(0 {-vsig/2} {fsig}) ac 0.5 180
iiref vdd iref {iref}
rirefp vdd iref 100meg
* ADC sampling capacitors, 2 pF MIM (36.5 um square).
xcadc_p outp 0 cap_cmim w=36.5u l=36.5u
xcadc_n outn 0 cap_cmim w=36.5u l=36.5u
.include ../cells/sprquad.sp
xdut vdd 0 inp inn outp outn iref c1 c2 q1 q2 sprquad
