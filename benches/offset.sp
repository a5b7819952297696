* offset: residual input offset of sprquad, untrimmed, one mismatch sample a run
.include fixture.inc
.include clock.inc
* Operating point through the DC-only path, released in the first microsecond
* The summing nodes start with the held phase's OTA offset, which decays through Rb (tau
* ~0.35 ms) as a square wave at f_chop on the output.
.include dcpath.inc
.param vsig = 0
.save v(outp) v(outn) v(c1)
.tran 0.1u 0.35m 0 75n
.control
run
.include phasecheck.inc
* meas/offset.py: mean of vod over the last 10 chopping periods, input-referred by Cin/Cfb = 100
* Averaged with the same window half a period earlier, which cancels the decaying square's bias
* on one window (Design failures, 25).
* settle_uv: the change from the 10 periods before
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vod
let points = length(time)
print points
.endc
.end
