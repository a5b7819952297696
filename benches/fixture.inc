* fixture.inc: what every sprquad bench shares (architecture, Benches and run cost).
* The bridge: four 2 kOhm arms excited at {vexc} (1.0 V): each output sits at 0.5 V behind 1 kOhm.
* The test signal in series with both bridge outputs: +vsig/2 on inp, -vsig/2 on inn, so the
* differential input is vsig sin(2 pi fsig t). The ADC's 2 pF sampling capacitor on each output.
* IREF {iref} from vdd into the bias pin, with 100 MOhm in parallel (the reference's output
* resistance). The supply {vdd} may carry a tone of vtone at ftone (supply-rejection benches).
* Defaults for a run by hand; the sign-off tool's corner parameters come last and win.
.param vdd = 1.2 vexc = 1.0 iref = 2u
.param vsig = 0 fsig = 1k vtone = 0 ftone = 1k
vdd vdd 0 dc {vdd} sin({vdd} {vtone} {ftone})
vex vexc 0 dc {vexc}
rbr1 vexc brp 2k
rbr2 brp 0 2k
rbr3 vexc brn 2k
rbr4 brn 0 2k
vtsp inp brp dc 0 sin(0 {vsig/2} {fsig}) ac 0.5
vtsn inn brn dc 0 sin(0 {-vsig/2} {fsig}) ac 0.5 180
iiref vdd iref {iref}
rirefp vdd iref 100meg
* ADC sampling capacitors, 2 pF MIM (36.5 um square).
xcadc_p outp 0 cap_cmim w=36.5u l=36.5u
xcadc_n outn 0 cap_cmim w=36.5u l=36.5u
.include ../cells/sprquad.sp
xdut vdd 0 inp inn outp outn iref c1 c2 q1 q2 sprquad
