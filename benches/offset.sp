* offset: residual input offset of sprquad, untrimmed, one mismatch sample a run
.include fixture.inc
.include clock.inc
* Operating point through the DC-only path, released in the first microsecond
* RS holds the summing nodes at VCMI until 61 us. The offset then settled within 0.04 uV of
* its read by 140 us (typ and fast_hot, samples 1 to 5).
.include dcpath.inc
.param vsig = 0
.save v(outp) v(outn) v(c1)
.tran 0.1u 0.28m 0 75n
.control
run
.include phasecheck.inc
* meas/offset.py: mean of vod over the last 3 chopping periods, input-referred by Cin/Cfb = 100
* Averaged with the same window half a period earlier, which cancels a decaying square's bias
* on one window (Design failures, 25).
* settle_uv: the change from the same window 10 periods (100 us) earlier, the drift that two
* 10-period windows side by side read
let vod = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata offset.dat vod
let points = length(time)
print points
.endc
.end
