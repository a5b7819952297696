# Run costs

CI must finish within 25 minutes on 8 cores, and within 120 minutes on a 2-core machine. We
count each bench's runs, time points and seconds here, so that a new row's cost is known before
it is added.

## The sign-off run of CI

The clean-clone `.ci/run` at commit c9d5b91 took 1029 s on 8 cores. Of that, `signoff run
signoff/sprquad.toml` spent 896 s in its spec check and 120 s in its faults check, while `signoff
run signoff/sprquad_core.toml` ran beside it (DRC, LVS and extraction 10 s, spec check 174 s).
The build and the scripts' tests (132 s) come first.

A second clean-clone run at 33de14f, with the same runs and the same figures, took 1401 s: its
spec check took 1217 s and its faults check 166 s. The machine's speed varies by about a third
from run to run, so the 25 minutes must hold at the slower figure.
A third run at ac1625b (the RS wire's estimated 10 fF added, the gap limits restored) took
1329 s, with its spec check 1145 s and its faults check 162 s.

Each run's seconds are read from its run folder (first file written to last file written), with
eight runs at once on the 8 cores, so a run's seconds are its core-seconds. Time points are the
count that the deck prints. The last column gives the same bench in the run at f8bee93, before
the fast start and the shortened reads.

| bench | analysis | runs | time points a run, typ | seconds a run, typ | core-seconds | at f8bee93 |
|---|---|---|---|---|---|---|
| offset | transient, 0.28 ms | 90 (30 samples a corner) | 10,111-10,349 | 28-66 | 3,205 | 3,446 |
| gain | transient, 1.2 ms | 6 (3 corners, 3 and 7.5 mV) | 45,216-45,753 | 136-200 | 1,041 | 869 |
| psrr_chop | transient, 0.6 ms | 15 (5 samples a corner) | 21,965-22,128 | 62-63 | 995 | 1,650 |
| psrr_lf | transient, 0.6 ms | 15 (5 samples a corner) | 21,930-22,178 | 59-62 | 988 | 1,673 |
| core_quad_gap | transient, 20 us, bias block | 3 | | 171 | 510 | 101 |
| core_drv_q | transient, bias block | 3 | | 98 | 304 | 228 |
| model | block runs, the model, 0.6 ms of the gain deck | 3 | | 74 | 227 | 229 |
| startup_sig | transient, 0.32 ms | 6 (2 samples a corner) | 11,759-11,790 | 33-34 | 212 | 746 |
| clkgen_flow | OpenROAD flow on 3 cores | 1 | | 57 | 171 | 165 |
| cmfb_rail | transient, 0.2 ms | 6 (2 rails a corner) | 7,269-7,287 | 21-22 | 133 | 128 |
| noise | .noise and one-point .ac | 4 | | 14 | 54 | 47 |
| startup | transient, 0.1 ms | 3 | 3,615 | 11 | 35 | 31 |
| core's short benches | core_ota_in, core_drv_ch, core_quad, core_chop_tg | 12 | | | 43 | 23 |
| loop_cm, loop_dm | .ac, held phase | 3 each | | 3 | 14 | 14 |
| supply | transient | 1 | | 7 | 7 | 9 |
| clkgen_bench | Icarus and Verilator | 1 | | 3 | 3 | 3 |

The sign-off run's simulations total about 7,940 core-seconds, against about 9,400 at f8bee93.
The gain run at typ shared the cores with the other runs' longest stretch, which explains its
200 s, and the offset runs at typ spread from 28 to 66 s for the same reason.

## Shortened records

The fast start holds the summing nodes at VCMI until RS falls at 61 us. The offset then settled
within 0.04 uV of its read by 140 us (offset bench at typ and fast_hot, samples 1 to 5), so the
offset and supply-rejection benches read from shorter records:

- offset: the mean of 3 chopping periods at the record's end, and its change from the same
  window 10 periods earlier (settle_uv, so that a drift reads as it did with two 10-period
  windows side by side).
- psrr_lf and psrr_chop: the 1 kHz output fitted over the last 0.4 ms with an offset and a slope,
  after two averages over a chopping period, in place of Fourier over a whole 1 kHz period.

Before and after are runs of `signoff sim` beside other simulations on the 8 cores: before, the
decks at commit 0c2dda1; after, the shortened decks on the same mismatch samples. The seconds
are those of runs at typ made one at a time. The estimate for CI scaled the figures of the run at
f8bee93 by the ratio of the seconds a run.

| bench | record, before / after | runs at typ | time points a run, before / after | seconds a run, before / after | core-seconds in CI, before / after (estimate) |
|---|---|---|---|---|---|
| offset | 0.35 / 0.28 ms | samples 1-5 | 12,750-12,872 / 10,181-10,282 | 37-39 / 28-30 | 3,446 / 2,600 |
| psrr_lf | 1.1 / 0.6 ms | samples 1-2 | 40,313-40,638 / 21,930-22,093 | 114-120 / 60-62 | 1,673 / 870 |
| psrr_chop | 1.1 / 0.6 ms | samples 1-2 | 40,279-40,558 / 21,966-22,099 | 111-120 / 60-61 | 1,650 / 860 |
| gain | 1.2 ms, kept | 3 and 7.5 mV | 45,216-45,753 | 135-138 | 869 |

With the shortened records the amplifier's deck runs come to about 6,200 core-seconds.

On the same samples the shorter records read as follows (before / after):

| row | corner, samples | before | after |
|---|---|---|---|
| offset | typ, 1-5 | -0.643, 0.286, -1.620, -0.695, -0.852 uV | -0.642, 0.286, -1.619, -0.695, -0.851 uV |
| offset | fast_hot, 1-5 | -0.832, 0.305, -2.472, -0.834, -1.372 uV | -0.830, 0.304, -2.470, -0.831, -1.373 uV |
| offset_settle | typ and fast_hot, 1-5 | at most 0.0084 uV | at most 0.0099 uV |
| psrr_lf | typ, 1-2 | 112.1, 116.1 dB | 113.2, 116.6 dB |
| psrr_lf | fast_hot, 1-2 | 101.9, 106.0 dB | 99.6, 99.6 dB |
| psrr_chop | typ, 1-2 | 85.80, 85.57 dB | 85.82, 85.10 dB |
| psrr_chop | fast_hot, 1-2 | 76.52, 79.79 dB | 76.42, 79.51 dB |

The offset rows' 30 samples at each corner were also run on the 0.35 ms deck and read again over
the first 0.28 ms of each record, which gives the 0.28 ms deck's read within 0.00002 uV (typ and
fast_hot, samples 1 to 5):

| corner | largest change of a sample's offset | \|mean\| + 3 sigma, before / after | largest settle_uv, before / after |
|---|---|---|---|
| typ | 0.012 uV | 2.877 / 2.876 uV | 0.0028 / 0.019 uV |
| slow_cold | 0.0011 uV | 2.285 / 2.285 uV | 0.0017 / 0.0023 uV |
| fast_hot | 0.0030 uV | 4.529 / 4.527 uV | 0.015 / 0.020 uV |

psrr_lf's output at 1 kHz is near the simulation's floor, where the two reads differ by up to
0.003 uV (input) at typ and 0.05 uV at fast_hot, against the 1 uV that 80 dB allows. Fits over
0.4 ms windows along the 1.1 ms records spread as widely (97.9 to 103.6 dB and 99.6 to 109.2 dB
at fast_hot). The whole-period read began at 0.1 ms, while the output still settled from RS's
fall (0.15 mV off at 0.1 ms in psrr_chop's sample 2, typ). Fits over 0.4 ms windows along that
sample's 1.1 ms record read 85.10 to 85.46 dB.

With the 0.6 ms records and 5 samples at every corner, psrr_lf read 113.2-118.6 / 110.7-127.8 /
99.6-116.5 dB and psrr_chop 84.3-96.3 / 86.7-103.9 / 76.4-90.1 dB (typ / slow_cold / fast_hot),
against 80 and 55 dB.

The gain bench keeps its 1.2 ms for two rows. sum_cm reads the summing nodes' common mode, which
rises through Rb once RS has fallen (+0.2 mV against VCMI at 62 us, +0.9 mV at 0.2 ms, +2.1 mV at
1.2 ms, typ). full_scale_thd needs a whole 1 kHz period, because over part of a period the
harmonics are not orthogonal to each other or to an offset and a slope. Fits of harmonics 1 to 5
over 0.5 ms read -28 dB with the slope and -41 dB without, against -75.2 dB over the whole
period (typ at 7.5 mV). Fits of the gain over 0.4 ms agreed with the whole period within
0.004 dB (typ at 3 mV, windows ending at 0.5 to 1.2 ms), but the gain is read from the same
record as those two rows, so the whole-period read stays.

## Targets outside CI

| target | cost |
|---|---|
| `make build` | about a minute (layout 1 s, extraction, Verilator builds) |
| `make clkgen-bench` | about 20 s to build with the C++ at -O0, runs in milliseconds |
| `make model` | 93 s (the model bench at typ, then the model's records) |
| `make flow` | 71 s on 3 cores |
| `make linearity` | twelve 1.2 ms gain runs, 32 minutes one at a time |

## Notes on cost

- The 75 ns step limit and xtrtol = 7 let the whole amplifier take about 365 points a chopping
  period. An offset run at typ took 12,758 points and 33.6 s in 0.35 ms, against 26,057 points and
  69.8 s with a 50 ns limit and ngspice's trtol of 1 (offset 1.317 against 1.320 uV).
- cnet's 100 units a side take 3.2 times the time a point of one capacitor a side (45 against
  14 us a point), about 4% of the whole amplifier's time.
- On one-device-a-finger extracted netlists the whole amplifier took about 3.5 times as long as
  on the merged ones (`make merged`).
- The planted drv_qn fault is aimed at cmfb_rail_settled, whose six 0.2 ms runs take about 35 s
  side by side, where the gain bench's 1.2 ms run took 182 s alone.
