* offset: untrimmed residual input offset of sprquad, transient, one mismatch sample a run
* (rows offset and offset_stretch, 30 fixed-seed samples at each corner). No input signal.
* With mismatch the held-phase operating point would be railed (Cfb blocks DC), so it is set by
* the DC-only bench path (dcpath.inc), which is released in the first microsecond: the run
* starts unrailed, with the summing nodes holding the held phase's OTA offset, which then decays
* through Rb (tau ~0.35 ms) as a square wave at f_chop on the output. The post script
* (meas/offset.py) averages the differential output over the last 10 whole chopping periods and
* over the same window half a period earlier, and takes the mean of the two, which cancels the
* decaying square's bias on a one-window mean (Design failures, 25); it refers that to the input
* by the nominal gain Cin/Cfb = 100 and prints the change from the 10 periods before as
* settle_uv beside it.
* Cost at typ (whole sign-off run of the extracted core, 8 runs at once on 8 cores):
* 12,823 time points, 44 s a sample.
.include fixture.inc
.include clock.inc
.include dcpath.inc
.param vsig = 0
.save v(outp) v(outn) v(c1)
.tran 0.1u 0.35m 0 75n
.control
run
.include phasecheck.inc
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vod
let points = length(time)
print points
.endc
.end
