# CI time

`.ci/run` on a clean clone with 8 cores and an empty HOME took 1610 s (26.8 minutes) to the end of
the sign-off and the CPU table, and 10 s more for `make test`, on 2026-12-25. It ran the sources
of commit 987535c, with the comparator's preamplifier drawn in the core; only documents changed
after it. The benches took 12,282 CPU s (205 minutes), against 11,694 s (195 minutes) in the last
run before the preamplifier (1572 s of wall time) and against the aim of 140 minutes, which is
missed. A run of the same benches on this machine an hour earlier, with a helper's tester runs on
two of the cores beside it, read 13,748 CPU s, so the table moves by about a tenth with the load.

The table is the CPU time of each bench of `signoff/ancad.toml`, as `python3 -m ancad.cpu_time`
prints it at the end of CI: a run's span from its deck (or a command bench's command line) to its
last log line, one ngspice thread a run, so with eight runs on eight cores the span is its CPU
time. The flow takes two cores, so its CPU time is about twice its span. `signoff/core.toml` (DRC,
LVS, extraction, its comp_offset row and its fault) runs beside the macro's configuration, so the
first runs share the cores with it.

| bench | runs | CPU s | longest run s |
|---|---|---|---|
| model | 121 | 3636 | 36 |
| agree | 4 | 1799 | 462 |
| conv | 4 | 1649 | 420 |
| wake | 4 | 1263 | 323 |
| bad_input | 2 | 797 | 400 |
| wake_vgb | 6 | 562 | 104 |
| powerdown | 4 | 531 | 137 |
| conv_edges | 4 | 525 | 134 |
| power | 1 | 480 | 480 |
| forced_code | 1 | 264 | 264 |
| abort | 1 | 171 | 171 |
| flow | 1 | 147 | 147 |
| cap_weights | 34 | 145 | 5 |
| gboost | 4 | 82 | 21 |
| tester | 1 | 72 | 72 |
| comp_offset | 1 | 70 | 70 |
| comp_delay | 1 | 41 | 41 |
| logic | 1 | 36 | 36 |
| comp_noise | 4 | 9 | 2 |
| stg | 2 | 3 | 2 |
| all | 201 | 12282 | 480 |

The model is the largest share, and it grew from 2969 to 3636 CPU s: the preamplifier carries a
decision as a few hundred microvolts on a 0.2 V common-mode fall, so its switching-point search
needs reltol=3e-5 where the StrongARM's ran at 1e-4 (section "Comparator deck of the model bench"
below), and a die's decks now take 24 to 36 s against the 15 s aimed at. The full-macro benches
read about what they read before (conv 1649 against 1753 s, agree 1799 against 1741 s, wake 1263
against 1304 s), although the comparator has 25 transistors where it had 11 and the precharge
gates rise more slowly. A larger step at the 1.2 V and 1.32 V corners was tried and rejected
(section "Maximum time step" below). On two cores the previous benches took 10,194 CPU s and the
whole of CI 5184 s (86 minutes); scaled by this run's CPU table, CI would take about 90 minutes
there, inside the 120 minutes, but the 140-minute aim for the benches is not met.

The previous table (1572 s run, the StrongARM alone): model 2969, conv 1753, agree 1741, wake
1304, bad_input 810, powerdown 551, wake_vgb 536, conv_edges 507, power 469, forced_code 279,
abort 167, flow 151, cap_weights 137, gboost 86, comp_offset 81, tester 58, comp_delay 49, logic
32, comp_noise 7 and stg 6 CPU s, 11,694 in all.

## Earlier runs, with the StrongARM alone

The 1930 s run on the earlier machine read 14,465 CPU s of benches (model 3670, agree 2197, conv
2044, wake 1516, bad_input 1033, powerdown 753, wake_vgb 750, power 597), 10 % more for the same
work. An earlier run still, on the same benches and figures, ran the two configurations one after
the other and the macro's rows in their former order: 2179 s of wall time, 13,816 CPU s of benches,
the macro's rows 2002 s and the core's about 120 s. There the two bad_input runs and forced_code
started 1500 s into the run and ended it alone. The project's rows now stand with the longest
single runs first, and the core's configuration runs beside the macro's, which took the same
machine from 2179 s to 2026 s and 1930 s.

The benches added up to 195 CPU minutes in the last of those runs (211 and 220 in the two runs before it, 241
on the earlier machine). A run on 8 cores cannot end before that sum over 8 (24 minutes here) plus the build, the faults and the tests
(about 2 minutes), so the order of the runs no longer buys time; only less CPU work does. The
cuts tried for that, below, all moved decisions, so none is used. The model's 121 dies (30 at
each corner and the nominal one) are the largest share. Measured on 2026-12-25 with six or seven other ngspice runs sharing the cores, a
tt die's decks took 5.3 s (weights), 0.5 s (sampling), 1.9 s (noise) and 22.7 s (comparator, the mean
over the 31 tt dies), about 30 s in all against the 20 s a die aimed at. The transistor benches of
the macro without the model, agree, logic, tester and flow took 6743 CPU s (112 minutes) in the
last run (7260 s and 7616 s in the two runs before it), against the 110 minutes aimed at; comp_cm, which took 41 minutes of the former 169, is
gone, since the model's comparator deck gives its rows.

## Comparator deck of the model bench

The StrongARM's comparator deck ran at `reltol=1e-4 abstol=1e-10` with a 0.25 ns step (see the design notes on
the search that went the wrong way). We reran that deck of every die of the four 30-die runs and
the nominal dies (`signoff sim signoff/ancad.toml model --corner C --samples 30`, 2026-12-24, 124
dies) with only the option line or the step changed, and compared each search's decisions and
switching point. One ss_cold die (sample 3) first, CPU seconds from `/usr/bin/time`, with up to four
runs at a time:

| setting | CPU s | decisions changed | largest change of P - N at a decision |
|---|---|---|---|
| present (`reltol=1e-4`, 0.25 ns) | 20.6 | reference | reference |
| 0.5 ns step | 18.7 | 0 | 12.6 uV |
| `reltol=3e-4` | 14.0 | 0 | 5.6 uV |
| `reltol=3e-4`, 0.5 ns step | 15.2 | 0 | 12.9 uV |
| `method=trap` | 14.9 | 0 | 6.6 uV |

`reltol=3e-4` on all 124 dies, eight at a time: 16.0 s mean, 22.1 s at most. On 12 of 123 dies a
decision went the other way (29 decisions in all), which moved a switching point by up to 128 uV
(two steps of the search, about 0.15 LSB), and die 11 at tt stopped with "Timestep too small" on
the SR latch's output. It fails, so the deck keeps its setting.

`method=trap` on all dies (the four 30-die runs and the nominal dies, 125 in all, from
`signoff sim signoff/ancad.toml model --corner C --samples 30 -j 5`, 2026-12-25, each die's deck
rerun with only `method=trap` added to its option line, two at a time beside other runs): 15.9 s
mean, 24.2 s at most, against 22.7 s mean for the present setting rerun the same way on the 31 tt
dies. On 32 of 123 dies (11 at ss_cold, 9 at tt, 8 at ff_hot_low, 4 at ff_hot) 96 decisions went
the other way and moved a switching point by up to 127 uV (0.14 LSB), and on two dies (ss_cold
sample 17, ff_hot_low sample 14) the last decision could not be read. It fails as well. The rerun
of the present setting reproduced every decision of all 31 tt dies, so the flips come from the
setting and not from the rerun. The 0.5 ns step was not run beyond the one die: at one die it
moved P - N twice as much as `method=trap` did there.

### With the preamplifier

The comparator with the dynamic preamplifier (design notes) needed a new deck timing: CLK stays high
for 10.5 ns so that the delayed latch decides inside it, and every search now ends at 31.25 uV
(decisions 0 to 7 at N = VREF, 9 to 12 and 14 to 17 at the other levels, 18 clocks, 313 ns). The
aim was the decks of one die in at most 15 s of ngspice CPU at tt, against about 30 s.

The dies below come from `signoff sim build/hybrid/ancad.toml model --corner C --samples 30 -j 3`
on 2026-12-25, where `build/hybrid/ancad.toml` is `signoff/ancad.toml` with the core's extracted
netlist replaced by the present extraction with the new schematic comparator in place of the drawn
one (design notes). Each die's comparator deck was rerun with only its option line changed, three
runs at a time beside other work, and its decisions and switching points compared with
`reltol=1e-4 abstol=1e-10`, the setting of the old deck:

| setting | dies | CPU s, mean (most) | dies with a decision changed | decisions changed | largest move of a switching point |
|---|---|---|---|---|---|
| `reltol=1e-4` (reference) | 51 | 18.2 (22.0) | | | |
| `reltol=1e-3` | 51 | 9.7 (11.7) | 36 | 134 of 816 | 315 uV |
| `reltol=2e-3` | 51 | 8.0 (10.0) | 39 | 143 of 816 | 435 uV |

The 51 dies are the 31 of ff_hot (30 and the nominal one), 19 of ff_hot_low and the nominal tt die;
the runs were stopped there, since both settings had already failed. On the nominal tt die neither
changed a decision (1.8 and 5.1 uV at most on P - N), which is why a single die had looked safe:
with equal devices the solver's errors are common mode and cancel. The decision time moved by
0.25 to 0.35 ns at `reltol=1e-3`.

The reference itself is not converged. Two ff_hot dies (samples 13 and 16) rerun at `reltol=3e-5`
changed three decisions each against `reltol=1e-4` and moved switching points by up to 66 uV, while
`reltol=1e-5` agreed with `reltol=3e-5` within 0.2 uV and changed no decision:

| die | setting | CPU s | switching points at VREF, +30 mV, -30 mV (mV) | change over N |
|---|---|---|---|---|
| ff_hot 13 | `reltol=1e-4` | 18.0 | 0.1648, 0.2347, 0.1309 | 0.104 mV |
| ff_hot 13 | `reltol=3e-5` | 23.5 | 0.1633, 0.1689, 0.1294 | 0.040 mV |
| ff_hot 13 | `reltol=1e-5` | 31.2 | 0.1632, 0.1688, 0.1292 | 0.040 mV |
| ff_hot 16 | `reltol=1e-4` | 17.3 | 1.3566, 1.2849, 1.4656 | 0.181 mV |
| ff_hot 16 | `reltol=3e-5` | 24.1 | 1.4179, 1.3462, 1.4634 | 0.117 mV |
| ff_hot 16 | `reltol=1e-5` | 31.4 | 1.4178, 1.3461, 1.4633 | 0.117 mV |

The preamplifier's outputs carry a decision as a few hundred microvolts on a common-mode fall of
about 0.2 V, and Newton's tolerance, reltol times the node voltage, is of that order at
`reltol=1e-4`. The deck therefore runs at `reltol=3e-5`, and the 15 s aim is not met: the decks of a
die take 23.9 to 30.7 s (26.7 s for the nominal die) at tt in the 30-die run with the deck at
`reltol=3e-5` (`ngspice_cpu_s`, three runs at a time beside other work). No deck setting that is
looser than the converged one can pass the test of unchanged decisions, because the last decisions
of every search lie within tens of microvolts of the switching point. A cheaper deck needs fewer
clocks, for instance a search that starts nearer the switching point, and was not tried.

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

### 0.2 ns at the 1.2 V and 1.32 V corners, with the preamplifier comparator

With the comparator's preamplifier in the core (drawn and extracted), we compared 0.2 ns with
0.15 ns on conv at tt and ff_hot only, to be used where the supply is above 1.1 V, on 2026-12-25.
Each run took the deck that `signoff sim signoff/ancad.toml conv --corner C` left, with only the
maximum step changed and `.options acct`, the P and N measures and a save of CLKC added (P - N 1 ns
before each of the 40 comparator clocks of the four conversions). Up to eight runs shared the
cores.

| corner | step | CPU s | time points | iterations | codes | worst P - N change |
|---|---|---|---|---|---|---|
| ff_hot | 0.15 ns | 575 | 37,918 | 94,595 | 4, 341, 682, 1020 | reference |
| ff_hot | 0.2 ns | 515 | 30,912 | 81,309 | same | 0.0095 mV (0.011 LSB) |
| tt | 0.15 ns | 569 | 37,431 | 92,882 | 3, 341, 682, 1020 | reference |
| tt | 0.2 ns | stopped at 2.493 us | | | | "Timestep too small" |

At tt the 0.2 ns run stopped with "Timestep too small" 6 ns after clock rise 39, where the latch
regenerates, in two runs (with and without `.options acct`), while the same deck without the added
saves and measures ran to the end at 0.2 ns and read the same codes. A step that fails a run on
changes that do not touch the circuit is not safe for CI, so every full-macro bench keeps 0.15 ns.
The same comparison on the previous comparator, two hours earlier, had passed at tt (0.0103 mV,
16 % fewer iterations) and at ff_hot (0.0109 mV).

## Solver options of the full-macro benches

We then looked for a cheaper solver setting than the present one (`.tran 0.1n STOP 0 0.15n` under
`method=gear reltol=1e-3`), with the same test on conv: the same codes, and P - N 1 ns before each
of the 40 decisions within 0.02 LSB (0.018 mV at P) of the present setting, at tt, ss_cold and
ff_hot_low. Each run took the deck that `signoff sim signoff/ancad.toml conv --corner CORNER`
left, with only the `.option` or `.tran` line changed and `.options acct` and the P and N measures
added. Two of these runs went at a time on a machine shared with other work, and the same run at
ff_hot_low took 437 s once and 521 s another time, so the Newton iterations, which do not depend
on the load, are the better measure of cost.

`.options acct` on the present setting at ff_hot_low gives 34,713 accepted and 1,682 rejected time
points and 87,747 iterations. Matrix load took 385 of the 437 s, factoring 24 s, solving 6 s and
the truncation-error check 11 s. The time is therefore iterations times device evaluation, and
the 0.15 ns step alone needs 30,900 points for the 4.64 us of conv. Two knobs were left out
without a run. ngspice evaluates every OSDI device (the kit's PSP transistors and resistors) at every iteration
and has no bypass for them, and with XSPICE devices in the circuit it replaces `.option trtol` by 1
(the log says so) unless `set xtrtol` is given, which failed at 0.25 ns in the first table.

| setting, each against the present one | corner | CPU s | time points | rejected | iterations | codes | worst P - N change |
|---|---|---|---|---|---|---|---|
| present setting | tt | 532 | 34,817 | 1,777 | 89,096 | 3, 341, 682, 1021 | reference |
| present setting | ss_cold | 478 | 34,554 | 1,633 | 88,070 | 4, 341, 682, 1020 | reference |
| present setting | ff_hot_low | 521 | 34,713 | 1,682 | 87,747 | 4, 341, 682, 1020 | reference |
| `vntol=1e-5` | ff_hot_low | 529 | 34,715 | 1,688 | 87,553 | same | 0.001 LSB |
| `abstol=1e-10` | ff_hot_low | 470 | 34,715 | 1,679 | 86,508 | same | 0.016 LSB (c3 of code 1020) |
| `chgtol=1e-13` | ff_hot_low | 401 | 32,446 | 209 | 74,279 | same | 0.026 LSB (c1 of code 4) |
| `chgtol=3e-14` | ff_hot_low | 561 | 33,268 | 825 | 79,352 | same | 0.010 LSB |
| `abstol=1e-10 vntol=1e-5 chgtol=1e-13` | ff_hot_low | 431 | 32,446 | 209 | 73,110 | same | 0.036 LSB (c3 of code 4) |
| `maxord=3` | ff_hot_low | 571 | 34,713 | 1,682 | 87,747 | same | 0 (identical) |
| `method=trap` | ff_hot_low | 481 | 33,456 | 954 | 82,034 | same | 0.008 LSB |
| `method=trap`, 0.2 ns | tt | 413 | 26,102 | 1,167 | 71,582 | same | 0.006 LSB |
| `method=trap`, 0.2 ns | ss_cold | 435 | 25,783 | 1,008 | 69,544 | same | 0.024 LSB (c1 of code 4) |
| `method=trap`, 0.2 ns | ff_hot_low | 388 | 26,005 | 1,091 | 69,289 | same | 0.009 LSB |
| `reltol=1e-4`, 0.3 ns | ff_hot_low | 589 | 27,049 | 5,093 | 91,647 | same | 0.008 LSB |
| `method=trap`, 0.175 ns | ss_cold | 468 | 29,024 | 895 | 75,398 | same | 0.061 LSB (c1 of code 4) |

No setting passed at all three corners while saving 15 %, so the benches keep the present one.
Trapezoidal integration at 0.2 ns came closest, with a fifth fewer iterations at every corner, and
it passed at tt and ff_hot_low. At ss_cold it moved P - N of the first conversion by 0.016 to
0.021 mV at every decision, and at 0.175 ns by 0.054 mV, while the other three conversions stayed
within 0.004 mV. The first conversion samples right after the idle refresh of VGB, and its sampled
value moves with the time grid in a way that does not shrink with the step, so it is the one to
watch in any later attempt. Trapezoidal integration at 0.15 ns showed no ringing (P - N within 0.008
LSB, and the peaks of VGB, P, the tops and the bottom plates within 1 mV).

Most rejected points are truncation-error rejections that `chgtol` governs, because `chgtol=1e-13`
cuts them from 1,682 to 209. That saves 15 % of the iterations but moves the first
conversion by 0.026 LSB, and `chgtol=3e-14` passes at ff_hot_low with only 10 % saved. `vntol=1e-5`
changes nothing, `maxord=3` gives a run identical to the present one, and `reltol=1e-4` with a 0.3 ns
maximum step takes fewer points but rejects 5,093 and needs more iterations. Note also that
`abstol=1e-10`, which left the time points as they were, still moved the last conversion by
0.016 LSB, so at ff_hot_low the 0.02 LSB bar is close to what the bench itself resolves. `method=trap` with `chgtol=3e-14` at 0.15 ns was run on the present circuit on 2026-12-25, with the
same test and with six runs sharing eight cores (the present setting rerun beside it with the P and
N measures added):

| setting | corner | CPU s | time points | iterations | codes | worst P - N change |
|---|---|---|---|---|---|---|
| present setting | tt | 434 | 36,601 | 88,920 | 4, 341, 682, 1020 | reference |
| `method=trap chgtol=3e-14` | tt | 394 | 33,079 | 79,073 | same | 0.010 LSB |
| present setting | ss_cold | 437 | 36,183 | 88,018 | 4, 341, 682, 1020 | reference |
| `method=trap chgtol=3e-14` | ss_cold | 394 | 32,737 | 79,086 | 5, 341, 682, 1020 | 0.102 LSB (c2 of code 4) |
| present setting | ff_hot_low | 425 | 36,374 | 87,625 | 4, 341, 682, 1020 | reference |
| `method=trap chgtol=3e-14` | ff_hot_low | 380 | 33,064 | 77,712 | same | 0.007 LSB |

It saves 11 % of the iterations and fails at ss_cold, where the first conversion (the one that
samples after the idle refresh) moved by 0.10 LSB at every decision and read 5 for 4. The first
conversion at ss_cold alone (the run stopped at rise 26; stopped there, the present setting gives
the same P - N as the whole run) then took each part of that setting by itself: `method=trap` moved
it by 0.054 LSB with 4 % fewer iterations, `chgtol=3e-14` by 0.076 LSB with 6 % fewer and
`chgtol=5e-14` by 0.061 LSB with 8 % fewer, and each read 5 for 4. So every cheaper setting tried
moves that sample by more than the 0.02 LSB bar, and none would save more than about a tenth of
the full-macro CPU time. Not run: any candidate on the other full-macro decks.
