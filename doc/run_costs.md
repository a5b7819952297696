# Run costs

CI must finish within 25 minutes on 8 cores, and within 120 minutes on a 2-core machine. We
count each bench's runs, time points and seconds here, so that a new row's cost is known before
it is added.

## The sign-off run of CI

The clean-clone `.ci/run` at commit f8bee93 took 1276 s on 8 cores. Of that, `signoff run
signoff/sprquad.toml` spent 1183 s in its spec check and 78 s in its faults check, while `signoff
run signoff/sprquad_core.toml` ran beside it (DRC, LVS and extraction 11 s, spec check 85 s). The
build and the scripts' tests (85 s) come first.

Each run's seconds are read from its run folder (first file written to last file written), with
eight runs at once on the 8 cores, so a run's seconds are its core-seconds. Time points are the
count that the deck prints.

| bench | analysis | runs | time points a run, typ | seconds a run, typ | core-seconds |
|---|---|---|---|---|---|
| offset | transient, 0.35 ms | 90 (30 samples a corner) | 12,794-12,828 | 34-36 | 3,446 |
| psrr_lf | transient, 1.1 ms | 15 (5 samples a corner) | 40,250-40,311 | 108-111 | 1,673 |
| psrr_chop | transient, 1.1 ms | 15 (5 samples a corner) | 40,220-40,225 | 105-106 | 1,650 |
| gain | transient, 1.2 ms | 6 (3 corners, 3 and 7.5 mV) | 45,226-45,791 | 128-154 | 869 |
| startup_sig | transient, 1.2 ms | 6 (2 samples a corner) | 44,813-44,844 | 121-122 | 746 |
| model | block runs, the model, 0.6 ms of the gain deck | 3 | | 74 | 229 |
| clkgen_flow | OpenROAD flow on 3 cores | 1 | | 55 | 165 |
| cmfb_rail | transient, 0.2 ms | 6 (2 rails a corner) | 7,255-7,290 | 20 | 128 |
| noise | .noise and one-point .ac | 4 | | 14 | 47 |
| startup | transient, 0.1 ms | 3 | 3,598 | 10 | 31 |
| supply | transient | 1 | | 9 | 9 |
| loop_cm, loop_dm | .ac, held phase | 3 each | | 2 | 14 |
| clkgen_bench | Icarus and Verilator | 1 | | 3 | 3 |
| core's benches | core_drv_q, core_quad_gap and four short ones | 18 | | | 352 |

The amplifier's deck runs total 8,612 core-seconds, and about 9,400 with the model, the flow and
the core's benches. The offset and supply-rejection benches take three quarters of it.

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
