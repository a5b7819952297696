* psrr_lf: rejection of a 10 mV supply tone at 1 kHz, one mismatch sample a run
.include fixture.inc
.include clock.inc
* Operating point through the DC-only path, released in the first microsecond
* The run then carries the offset ripple that a chip has
.include dcpath.inc
.param vsig = 0 vtone = 10m ftone = 1k
.save v(vdd) v(outp) v(outn) v(c1)
.tran 0.1u 0.6m 0 75n
.control
run
.include phasecheck.inc
* meas/psrr.py: 1 kHz of vod fitted over the last 0.4 ms, input-referred by 100, against vdd's
* tone. The fit starts at 0.2 ms and its chopping-period averages at 0.18 ms, clear of the
* output's settling after RS falls at 61 us. Fitted from 0.1 ms, samples 1 and 2 at typ read
* 7 and 23 dB below the whole-period read of a 1.1 ms record.
let vod = v(outp) - v(outn)
let vdd = v(vdd)
set wr_singlescale
set wr_vecnames
wrdata psrr.dat vdd vod
let points = length(time)
print points
.endc
.end
