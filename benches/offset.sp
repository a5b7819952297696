* offset: untrimmed residual input offset of sprquad, transient, one mismatch sample a run
* (rows offset and offset_stretch, 30 fixed-seed samples at each corner). No input signal.
* With mismatch the held-phase operating point is railed (Cfb blocks DC), so the run starts from
* there and settles; the post script (meas/offset.py) averages the differential output over the
* last 10 whole chopping periods, refers it to the input by the nominal gain Cin/Cfb = 100, and
* prints the change from the 10 periods before as settle_uv beside it. At 0.35 ms the average is
* not fully settled: a 1.5 mV error at the OTA input (typ) still left 9 uV at 0.3 ms and 3 uV at
* 1.1 ms (Design failures, 1), well under the ~200 uV that this first cut misses by.
* Cost at typ (fourth whole sign-off run, 8 runs at once on 8 cores): 26,057 time points, 79 s a
* sample.
.include fixture.inc
.include clock.inc
.param vsig = 0
.save v(outp) v(outn) v(c1)
.tran 0.1u 0.35m 0 50n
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
