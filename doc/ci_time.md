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

## Maximum time step of the full-macro benches

In the whole macro device evaluation takes about 90 % of a transient, and with `.tran 0.1n` the
0.1 ns output step is also the largest time step, so the time points are set by it almost
everywhere. We compared larger steps on conv, four codes converted in turn with the controller
acting, at tt and at ss_cold, against the first cut's setting. Each run printed the code of every
conversion and P - N 1 ns before each of the 40 decisions. A setting passes when every code is the
same and every P - N is within 0.02 LSB (0.018 mV at P) of the present setting.

The runs were made by hand on the deck that `signoff sim signoff/ancad.toml conv` leaves, with the
circuit of the first cut (kit buffers, one-finger top switches), on 2026-12-24, with four to ten
runs sharing eight cores, so the CPU seconds carry some noise.

| maximum step, options | tt CPU s | tt points | tt codes | tt worst P - N change | ss_cold CPU s | ss_cold codes | ss_cold worst P - N change |
|---|---|---|---|---|---|---|---|
| 0.1 ns (first cut) | 764 | 47,318 | 3, 341, 682, 1020 | reference | 830 | 3, 341, 682, 1020 | reference |
| 0.25 ns, `xtrtol=7` | 381 | 19,491 | 1, 344, 683, 1020 | decisions changed | 381 | 10, 319, 713, 1004 | decisions changed |
| 0.25 ns | 445 | 22,326 | 3, 342, 682, 1020 | 2.0 LSB (c10 of code 341) | 460 | 3, 341, 682, 1020 | 0.002 LSB |
| 0.2 ns | 465 | 26,434 | 3, 341, 682, 1020 | 0.005 LSB | 477 | 3, 341, 682, 1020 | 0.003 LSB |
| 0.15 ns | 544 | 33,331 | 3, 341, 682, 1020 | 0.002 LSB | not run | | |

At 0.25 ns the decision c9 of code 341 at tt, taken at +0.36 mV on P - N in both runs, went the
other way, so the last P - N differs by a DAC step.

0.2 ns passed at tt and ss_cold, but the same comparison on the present circuit (kit inverters,
four-finger TPk, start after an idle refresh, conv started at rise 13) at the fast corners showed
that it does not hold there, so the benches take 0.15 ns. These runs took the deck that
`signoff sim signoff/ancad.toml conv` left and changed only the maximum step; CPU seconds are
again from a shared machine.

| corner | 0.1 ns codes | CPU s | 0.2 ns codes | worst P - N change | 0.15 ns codes | worst P - N change | CPU s |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 4, 341, 682, 1020 | 544 | 2, 340, 681, 1019 | 4.0 LSB (decisions changed) | 4, 341, 682, 1020 | 0.008 LSB | 398 |
| ff_hot | 4, 341, 682, 1020 | 555 | not run | | 4, 341, 682, 1020 | 0.005 LSB | 405 |
| ss_cold | 3, 341, 682, 1020 | 510 | | | 3, 341, 682, 1020 | 0.005 LSB | 397 |

At ff_hot_low the 0.2 ns run already differed by 0.02 mV at the first decision, and from c8 of the
first conversion on the decisions parted. The full-macro benches (conv, conv_edges, wake,
wake_vgb, power, powerdown, bad_input and abort) run with `.tran 0.1n STOP 0 0.15n`, which keeps the
0.1 ns output step and saves about a quarter of the CPU time. The block benches keep their own
steps.
The mismatch benches came after that run and are not in the table. From `signoff sim` runs on the
same machine, comp_cm takes about 20 s of CPU a run (21.5 s on average at ss_cold and 20.2 s at
ff_hot, 60 runs and about 21 CPU minutes), and cap_weights 3 s a run (4 nominal runs and 30 dies at
tt, under 2 CPU minutes).
The benches bad_input and abort came after that run. Run alone with `signoff sim` on 2026-12-24,
bad_input took 759 CPU s at tt and 667 at ff_hot, and abort 348 at tt, which adds about 30 CPU
minutes to the sign-off.
