* dcpath.inc: the DC-only bench path of design review R9, for benches whose operating point must
* not rail. With the choppers held (or at the start of a transient), Cfb blocks DC, and any
* asymmetry times ~100 dB would put the outputs at a rail. Here a current G (target - v(sp)) is
* fed into each summing node, with target = VCMI + (the opposite output - the same output)/2:
* the differential loop closes at DC in phase 1 (outn feeds sp, as CH_FB does), and neither common
* mode moves (the target takes the output difference only, and VCMI itself). The error reaches G
* through a 1e9 Ohm / 100 uF low-pass (1e5 s): at the operating point the path holds each summing
* node at its target within 1/(G Rb) = 1/15000; in a transient it keeps the current that it had at
* the operating point (pA) for the whole run (a 0.15 V error moves it by 1.5e-12 A in 1 ms); in .ac
* and .noise it is 1 / (2 pi f 1e5 s) smaller than at DC: 1.6e-9 at 1 kHz. Noiseless elements.
* A bench element, not part of the IP. (A 1 GH inductor in its place, with gear integration, made
* ngspice stop with "timestep too small" in 21 of 30 supply-rejection runs.)
bdc_p edc_p 0 v = v(xdut.vcmi) + 0.5 * (v(outn) - v(outp)) - v(xdut.sp)
rdc_p edc_p fdc_p 1e9 noisy=0
cdc_p fdc_p 0 100u
gdc_p 0 xdut.sp fdc_p 0 1m
bdc_n edc_n 0 v = v(xdut.vcmi) + 0.5 * (v(outp) - v(outn)) - v(xdut.sn)
rdc_n edc_n fdc_n 1e9 noisy=0
cdc_n fdc_n 0 100u
gdc_n 0 xdut.sn fdc_n 0 1m
