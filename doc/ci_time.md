# CI time

`.ci/run` on a clean clone with 8 cores took 1364 s of wall time on 2026-12-24, of which the
sign-off's spec check took 1332 s and its fault check 28 s. The table is the CPU time of each
bench in that run, as `python3 -m ancad.cpu_time` prints it at the end of CI (one ngspice thread a
run, so a run's span from deck to last log line is its CPU time).

| bench | runs | CPU s | longest run s |
|---|---|---|---|
| wake | 8 | 3497 | 462 |
| conv | 4 | 2781 | 723 |
| power | 1 | 881 | 881 |
| conv_edges | 4 | 859 | 216 |
| gboost | 4 | 80 | 23 |
| comp_offset | 1 | 44 | 44 |
| comp_delay | 1 | 27 | 27 |
| comp_noise | 4 | 10 | 3 |
| stg | 2 | 7 | 4 |
| all | 29 | 8185 | 881 |

The runs add up to about 136 CPU minutes, so a machine with 2 cores needs about 70 minutes for the
sign-off, more than the 30 minutes CI aims at and within its 120. On 8 cores the longest single
run, power at 881 s, and the wake runs set the wall time. wake runs eight times because the review
row review_wake_vgb_start adds two starting levels of VGB at tt and ff_hot_low; those are the
first runs to drop if time gets short, since the refresh switch sets VGB to VREF within
nanoseconds of time 0 and they read the same codes as the plain wake.

The benches bad_input and abort came after that run. Run alone with `signoff sim` on 2026-12-24,
bad_input took 759 CPU s at tt and 667 at ff_hot, and abort 348 at tt, which adds about 30 CPU
minutes to the sign-off.
