* dcpath.inc: DC-only path that sets the operating point unrailed

* Released over the first 1 us
* No transient then keeps a path that would cancel the OTA's offset and the ripple the rows see.
vkrel krel 0 dc 1 pwl(0 1 1u 0)

* Current G (target - v(sp)) into each summing node, G = 1 mS
* Cfb blocks DC, so with the choppers held any asymmetry times ~100 dB would rail the outputs.
* Bench element, not part of the IP
* Target VCMI + (opposite output - same output) / 2: no common mode moves
* Differential loop closed at DC in phase 1, outn feeding sp as CH_FB does
* Error through 1e9 Ohm and 100 uF, 1e5 s
* Within 1/(G Rb) = 1/15000 of the target at the operating point
* In .ac and .noise 1/(2 pi f 1e5 s) of that, 1.6e-9 at 1 kHz
* Noiseless: B-sources and noisy=0
* A 1 GH inductor in its place, with gear, stopped ngspice with "timestep too small" in 21 of
* 30 supply-rejection runs.
bdc_p edc_p 0 v = v(xdut.vcmi) + 0.5 * (v(outn) - v(outp)) - v(xdut.sp)
rdc_p edc_p fdc_p 1e9 noisy=0
cdc_p fdc_p 0 100u
bgdc_p 0 xdut.sp i = 1m * v(fdc_p) * v(krel)
bdc_n edc_n 0 v = v(xdut.vcmi) + 0.5 * (v(outp) - v(outn)) - v(xdut.sn)
rdc_n edc_n fdc_n 1e9 noisy=0
cdc_n fdc_n 0 100u
bgdc_n 0 xdut.sn i = 1m * v(fdc_n) * v(krel)
