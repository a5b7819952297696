* psrr_chop: rejection of a 10 mV supply tone at f_chop + 1 kHz, one mismatch sample a run
.include fixture.inc
.include clock.inc
* Operating point through the DC-only path, released in the first microsecond
* The run then carries the offset ripple that a chip has
.include dcpath.inc
.param vsig = 0 vtone = 10m ftone = 101k
.save v(vdd) v(outp) v(outn) v(c1)
.tran 0.1u 1.1m 0 75n
.control
run
.include phasecheck.inc
* The tone at 101 kHz folds to 1 kHz at the output
* meas/psrr.py: 1 kHz of vod over the last 1 ms, input-referred by 100, against vdd's tone
* Averaged with the same window half a chopping period earlier, against the start's decaying
* square wave
let vod = v(outp) - v(outn)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdd vod
let points = length(time)
print points
.endc
.end
