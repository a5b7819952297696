* dcpath.inc: the DC-only bench path of design review R9, for the operating point of every bench
* that uses it. With the choppers held (or at the start of a transient), Cfb blocks DC, and any
* asymmetry times ~100 dB would put the outputs at a rail. Here a current G (target - v(sp)) is
* fed into each summing node, with target = VCMI + (the opposite output - the same output)/2:
* the differential loop closes at DC in phase 1 (outn feeds sp, as CH_FB does), and neither common
* mode moves (the target takes the output difference only, and VCMI itself). The error reaches G
* through a 1e9 Ohm / 100 uF low-pass (1e5 s): at the operating point the path holds each summing
* node at its target within 1/(G Rb) = 1/15000; in .ac and .noise it is 1 / (2 pi f 1e5 s) smaller
* than at DC: 1.6e-9 at 1 kHz. In a transient it is released: its current fades to zero over the
* first 1 us (v(krel), 1 -> 0), so no transient keeps a path that would cancel the OTA's offset
* and with it the ripple that the rows must see; the run starts from the settled, unrailed
* operating point that the path made. Noiseless elements (B-sources make no noise).
* A bench element, not part of the IP. (A 1 GH inductor in its place, with gear integration, made
* ngspice stop with "timestep too small" in 21 of 30 supply-rejection runs.)
vkrel krel 0 dc 1 pwl(0 1 1u 0)
bdc_p edc_p 0 v = v(xdut.vcmi) + 0.5 * (v(outn) - v(outp)) - v(xdut.sp)
rdc_p edc_p fdc_p 1e9 noisy=0
cdc_p fdc_p 0 100u
bgdc_p 0 xdut.sp i = 1m * v(fdc_p) * v(krel)
bdc_n edc_n 0 v = v(xdut.vcmi) + 0.5 * (v(outp) - v(outn)) - v(xdut.sn)
rdc_n edc_n fdc_n 1e9 noisy=0
cdc_n fdc_n 0 100u
bgdc_n 0 xdut.sn i = 1m * v(fdc_n) * v(krel)
