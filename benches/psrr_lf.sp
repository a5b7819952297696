* psrr_lf: input-referred rejection of a 10 mV supply tone at 1 kHz, transient, chopped at
* 100 kHz, one mismatch sample a run (row psrr_lf, 5 samples at each corner). No input signal.
* It starts as the offset bench does: the operating point is set through the DC-only path
* (dcpath.inc), which is released in the first microsecond, so the run starts unrailed and then
* carries the offset ripple that a chip has (the path no longer cancels the OTA's offset).
* The post script (meas/psrr.py) reads the 1 kHz component of the differential output over the
* last 1 ms (whole periods of 1 kHz and f_chop; averaged with the same window half a chopping
* period earlier, which cancels the drift of the start's decaying square wave), refers it to
* the input by the gain 100 and compares it with the tone measured on vdd.
* Cost at typ (whole sign-off run of the extracted core, 8 runs at once on 8 cores):
* 40,371 time points, 159 s a sample.
.include fixture.inc
.include clock.inc
.include dcpath.inc
.param vsig = 0 vtone = 10m ftone = 1k
.save v(vdd) v(outp) v(outn) v(c1)
.tran 0.1u 1.1m 0 75n
.control
run
.include phasecheck.inc
let vod = v(outp) - v(outn)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdd vod
let points = length(time)
print points
.endc
.end
