* dcpath.inc: the DC-only bench path of design review R9, for benches whose operating point must
* not rail. With the choppers held (or at the start of a transient), Cfb blocks DC, and any
* asymmetry times ~100 dB would put the outputs at a rail. Here each summing node is tied at DC
* to VCMI + (the opposite output - the same output)/2 through 1 GH: the differential loop closes
* at DC in phase 1 (outn feeds sp, as CH_FB does), and neither common mode moves (the source
* takes the output difference only, and VCMI itself). 1 GH is 6.3e12 Ohm at 1 kHz against
* Cfb's 8e8 Ohm (8000x) and 1.3e14 Ohm at 20 kHz against 4e7 Ohm (3e6x). In a transient it keeps
* the current it had at the operating point (pA) for the whole run (its voltage moves it by
* less than 1e-15 A in 1 ms). A bench element, not part of the IP.
bdc_p ndc_p 0 v = v(xdut.vcmi) + 0.5 * (v(outn) - v(outp))
ldc_p ndc_p xdut.sp 1e9
bdc_n ndc_n 0 v = v(xdut.vcmi) + 0.5 * (v(outp) - v(outn))
ldc_n ndc_n xdut.sn 1e9
