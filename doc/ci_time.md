# CI time

`.ci/run` on a clean clone with 8 cores took 1773 s of wall time on 2026-12-24, the last run on the
submitted sources, with the core drawn and extracted. The table is the CPU time of each bench of `signoff/ancad.toml` in that run, as
`python3 -m ancad.cpu_time` prints it at the end of CI (one ngspice thread a run, so a run's span
from deck to last log line is its CPU time; eight runs shared eight cores, so comp_cm's runs, at
about 20 s alone, read about 41 s here). `signoff/core.toml` (DRC, LVS, extraction, its comp_offset
row and its fault) took about 2 minutes more, and the comparator fault reran comp_delay in 58 s.

| bench | runs | CPU s | longest run s |
|---|---|---|---|
| comp_cm | 60 | 2443 | 48 |
| conv | 4 | 1922 | 487 |
| wake | 4 | 1319 | 335 |
| bad_input | 2 | 930 | 473 |
| wake_vgb | 6 | 810 | 144 |
| powerdown | 4 | 733 | 191 |
| conv_edges | 4 | 659 | 169 |
| power | 1 | 620 | 620 |
| abort | 1 | 205 | 205 |
| cap_weights | 34 | 188 | 8 |
| comp_offset | 1 | 112 | 112 |
| gboost | 4 | 112 | 30 |
| comp_delay | 1 | 60 | 60 |
| comp_noise | 4 | 8 | 2 |
| stg | 2 | 7 | 3 |
| all | 132 | 10128 | 620 |

The benches add up to 169 CPU minutes as measured, or about 150 with comp_cm at its unshared 20 s,
against the 110 CPU minutes aimed at, so the aim is missed. The full-macro transients dropped from
about 134 CPU minutes in the first cut to 120 although they now cover more (conv four clocks
longer, wake with a second wake and a repeat, wake_vgb, powerdown, bad_input and abort are new):
the kit inverters and the 0.15 ns step each saved about a quarter. On 8 cores the whole CI ran in
30 minutes; a machine with 2 cores would need about 90 minutes, inside CI's 120 but far over the 30
aimed at. The next cuts, in order: comp_cm's 60 runs (a shorter search), the two VGB start levels of
wake_vgb, and bad_input's four conversions.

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
