Design review
=============

The plan was reviewed twice before and during the first cut. The table keeps each failing case
that held for the plan, how severe it was, what was changed, and the test or run that now covers
it. Bench names refer to ``signoff/ancad.toml``; a name in italics is on the open list
(``signoff/pending``) because the part that runs it is not built yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 1
     - With top-plate sampling every parasitic on Tk (about 20 fF) samples VIN and never takes part
       in the shift, so code 3 reads 0 and code 341 reads 338.
     - high
     - Bottom-plate sampling: Tk is held at VREF by TPk, which opens first, so every parasitic on T
       and P starts at VREF and g cancels. The decision polarity is inverted in the controller.
     - ``conv`` at tt with the estimated T and P wire loads (rows codes_typ and codes, which include
       codes 3 and 341); ``tests/test_model.py`` sweeps C_T from 0 to 40 fF through the model's
       charge equations and finds every threshold in place.
   * - 2
     - A top-plate sampling switch large enough for a flat R_on injects a signal-dependent pedestal
       of about 4 LSB.
     - high
     - Bottom-plate sampling. The STG switches open after TPk, so their charge misses the sample,
       and they are sized for R_on alone, one finger per C0.
     - ``stg`` at tt and ss_cold (row review_stg_ron_flat, ron_spread_ohm); ``tests/test_model.py``
       scales the sampling time constant of the ss_cold figures and the model's SNDR falls with it.
   * - 3
     - The comparator's kickback dips P by about 80 mV behind a 2 kOhm select switch while N,
       sitting on Cfix, barely moves.
     - high
     - The LSB side reaches N through a twin select switch, and every device on P has a twin on N
       that toggles with it.
     - ``comp_offset`` on the core with both arrays (row review_comp_offset), then ``conv`` at tt.
   * - 4
     - A kick at clock 1 couples through SELk and STGk onto floating P and Tk, and a refresh at clock
       0 disturbs VREF as PREN freezes N.
     - medium
     - VGB is refreshed and kicked at clock 13 only, while every floating node is held at VREF.
     - ``wake`` at tt prints vgb_step_lsb for the one kick that comes after a hold (row
       review_vgb_step, 0.099 LSB in the sign-off run of 2026-12-25, met), and ``conv`` at tt
       prints vref_hold_mv (row review_vref_hold, open).
   * - 5
     - After a long power-down VGB leaks toward VREF and the next un-kick drops it to 0.45 V, so the
       PMOS switches conduct while Tk is sampled.
     - high
     - In power-down and after reset KICK is low and the refresh switch is on, so VGB rests at VREF.
       The first kick after EN comes at the first falling clock edge (before the range shift), and
       the rail is refreshed and kicked every 16 clocks while EN is high.
     - ``wake`` at every corner, also from VGB at 0 V and at VREF - 0.1 V (row review_wake_vgb_start),
       printing vgb_hold_v and code_err_lsb.
   * - 6
     - With Ck against a mostly MOS load, VGB spans 1.48 to 1.63 V over corners: below the peak of P
       at ff_hot_low and above the kit's 1.6 V limit at ss_cold.
     - high
     - A cmim ballast keeps the MOS load small, so the kick ratio follows the capacitor corner. The
       target is 1.55 +/- 0.02 V with droop under 15 mV per conversion.
     - ``gboost`` at every corner (rows review_vgb_max, review_vgb_min, review_vgb_droop,
       review_vgb_margin), and ``conv`` and ``wake`` at every corner print the highest voltage
       across the devices on VGB, P and the LSB bottoms (rows review_terminals_conv and
       review_terminals_wake, at most 1.6 V). The kit model's own safe-operating-area reports also
       flag rejected Newton iterates, so they are not counted.
   * - 7
     - The comparator's offset moves with the common mode while N steps by up to 31 LSB, which adds
       0.33 LSB of DNL with a 1 um2 input pair.
     - medium
     - An input pair of at least 5 um2 per device, and a model that takes the offset against
       common mode. The StrongARM alone still missed, because its pair reached triode near VREF at
       1.08 V and the latch's own offset came through a gain that moved with N. A dynamic
       preamplifier with a capacitor tail now stands ahead of the latch (README, Comparator).
     - ``model`` searches the offset on the core at VREF and VREF +/- 30 mV over 30 dies at every
       corner (row mismatch_offset_cm, at most 0.25 LSB at 3 sigma, and mismatch_offset,
       reported), now met at every corner (see the design notes).
       ``cap_weights`` gives the capacitor weights and the step at every carry between the arrays
       (rows mismatch_carry_step, mismatch_array_dnl and mismatch_major_carry), and ``model`` the
       die's DNL with the offset against N (row dnl, open). ``tests/test_model.py`` checks the DNL
       at codes 32m - 1 for an offset slope of either sign.
   * - 8
     - The SNDR budget mixed units and left no room for an untrimmed offset.
     - medium
     - Comparator noise budgeted at 0.25 mV at P, SNDR taken at -1 dBFS, offset and gain error booked.
     - ``model`` over 30 dies at every corner (row sndr, met; sndr_stretch printed), and
       ``tests/test_spectrum.py``, in which a clipped sine reads a lower SNDR than the same sine
       unclipped.
   * - 9
     - CI would not fit 30 minutes on two cores.
     - medium
     - Faults aimed at the shortest bench, one ngspice process per model die, a CPU-time table.
     - ``.ci/run`` timed on 8 cores, with the CPU time of each bench in ``doc/ci_time.md``.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 1
     - SOC raised between an idle refresh and its kick starts a conversion with VGB at VREF, and an
       input near 0 V lifts P above the PMOS off-gates.
     - high
     - The idle refresh happens while CLK is high and the kick at that clock's fall, so VGB is kicked
       before every rise, and a start takes priority over a refresh. Conversions refresh at clock 13
       rise and kick at its fall.
     - ``tests/test_rtl.py`` starts a conversion at each of the 16 idle phases and checks KICK high and
       the refresh off at every sampling edge but the first after EN, whose kick follows at that
       clock's fall, before the range shift.
   * - 2
     - The three unselected arrays keep tracking during a conversion, so their input currents flow
       through the 100 Ohm VREF source and move the reference by several LSB.
     - high
     - The STG switches of all four channels open from clock 0 fall to clock 13 rise, so no input
       current reaches VREF during the decisions. Acquisition is 187 ns, over 25 time constants.
     - ``conv_edges``: channel 0 near full scale while the other inputs step by 1 V (row
       review_neighbour_edges).
   * - 3
     - No bench measures the tracking error of the real sampling switch near 500 kHz, so the model's
       SNDR would use the budget instead of the circuit.
     - medium
     - A transistor bench of source, STG, array and TP that measures the sampling error against level
       and slope, feeding the model.
     - ``model``: its deck ``tb/model_sampling.sp`` gives the lag of the sampled charge behind the
       input at nine levels (10.5 to 11.1 ns at ss_cold), and the model's SNDR takes the error as
       that lag times the input's slope.
   * - 4
     - The wake bench set no input level, and only a low input tests the boost at wake. If KICK leads
       the refresh switch's opening, part of the kick drains into VREF.
     - medium
     - wake.code_err_lsb is the worse of two wakes, at codes 3 and 1020. Inside gboost the kick driver
       waits for the refresh switch's gate to reach its off level. A kick with EN also disturbed the
       held tops through VREF at the first sampling edge, so the first kick now comes at the first
       falling clock edge after EN, while the tops float.
     - ``wake`` at every corner (rows wake_codes and wake_start).

Review of the first cut
-----------------------

The first cut was read again by netlist and RTL once it converted at every corner. Each case
below was then run on the shortest bench that shows it, at tt unless the row names a corner, and
its row or test stays in the configuration. The figures are from the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 1
     - Idle, VGB is kicked at the fall of phase 13 and a start may sample at the next rise, 31 ns
       later, while the kick's 8 pC drawn through the VREF source still disturbs the held nodes.
       The same happens at wake when EN rises while CLK is high. conv read code 3 as 11 and wake
       read 1023 for code 1020.
     - high
     - The first kick after EN waits for a rise and then a fall, and an idle refresh whose fall
       finds SOC high goes on until the conversion's clock 0 fall, where the kick follows. SOC is
       synchronous to CLK, so it is settled at that fall. Such conversions sample with VGB held
       at VREF; with VGB left floating instead, code 3 read 4.
     - ``conv`` now starts on the rise after an idle refresh, and ``wake`` wakes once with EN
       rising while CLK is low and once while it is high, both at every corner (rows codes,
       codes_typ, wake_codes). ``tests/test_rtl.py`` checks that no kick comes in the half clock
       before a sampling rise, from every idle phase.
   * - 2
     - The tops follow their bottoms' jump when the STG close at clock 13, held only through a
       one-finger TPk. A 1 V step on VIN1 took T1 to 1.62 V.
     - high
     - TPk and its twin TPN have four fingers, which took T1 to 1.36 V.
     - ``conv_edges`` runs past clock 13 and its terminal figure includes the four tops (row
       review_terminals_edges, at most 1.6 V at every corner).
   * - 3
     - With VGB at 1.56 V on the STG NMOS gates, an input below -41 mV puts more than 1.6 V from
       gate to source.
     - medium
     - Confirmed: 1.66 V at -100 mV (bad_input at tt, extracted core, run of 2026-12-25). The
       README's pin section states the continuous range as VSS - 30 mV to VREF + 100 mV and an
       undershoot to VSS - 100 mV as a fault condition that still clips cleanly. The overstress itself is not fixed (*bad_input_vgs*).
     - ``bad_input`` at tt and ff_hot (rows bad_input_low, bad_input_high, bad_input_neighbours;
       it prints vgs_sample_v).
   * - 4
     - Three rows could not fail: review_vgb_step read P and N while they were held, the VGB start
       level of review_wake_vgb_start was restored long before EN rose, and the terminal figure
       watched the wrong LSB bottoms and none of the tops.
     - medium
     - review_vgb_step compares P - N at the first decision of a wake conversion, kicked after
       its hold, with the next conversion of the same input. ``wake_vgb`` raises EN 1 ns after
       time 0 with VGB still at its start level. ``tb/terminals.inc`` watches the D' bottoms below
       VSS, the U' bottoms above VREF, and the tops.
     - ``wake`` (review_vgb_step, which read 0.23 LSB at tt against 0.1, and 0.099 LSB in the
       sign-off run of 2026-12-25 with the slower precharge gates),
       ``wake_vgb`` (review_wake_vgb_start), and the terminal rows of conv, conv_edges and wake.
   * - 5
     - A start on the rise that would refresh the idle rail skips that refresh, so kicks come 29
       clocks apart. With the four-finger TPk and TPN the droop reached 19.4 mV at ff_hot.
     - medium
     - Ck and the ballast are 40 % larger, which keeps the kick ratio and takes the droop to
       14 mV.
     - ``gboost`` now has a second conversion that starts on that rise (rows review_vgb_droop,
       review_vgb_min, review_vgb_margin at every corner).
   * - 6
     - A design note said that the configuration sets ``xtrtol=7``. Nothing set it.
     - low
     - Measured on conv: with a 0.25 ns maximum step it changed the decisions at tt and ss_cold,
       so it stays unset and the note says so.
     - ``doc/ci_time.md``, maximum time step.
   * - 7
     - The benches took 136 CPU minutes, 99 % of them in the full-macro transients.
     - medium
     - The controls pass kit inverters instead of buffers, and the full-macro benches take a
       0.15 ns maximum step, proven on conv at tt, ss_cold, ff_hot and ff_hot_low (0.2 ns passed at
       tt and ss_cold but changed decisions at ff_hot_low).
     - ``doc/ci_time.md``.
   * - 8
     - Nothing measured the macro powered down or idle, which a battery-powered microcontroller
       spends most of its time in.
     - medium
     - New bench with two rows of the configuration, limits stated in the README.
     - ``powerdown`` at every corner (rows powerdown_current and idle_power).
   * - 9
     - Found on the way: an abort whose EN returns while CLK is high was kicked 31 ns before the
       next sampling edge and read code 3 as 8.
     - high
     - The same fix as case 1: the first kick after EN waits for a rise and then a fall.
     - ``abort`` at tt (rows abort_codes, abort_terminals).
   * - 10
     - Found on the way: with VGB low at power-up, the kick interlock could not release Ck's bottom
       and the refresh interlock never closed the switch. conv at ss_cold never kicked.
     - high
     - A start-up NMOS on Ck's bottom, gated by NOT KICK from VDD.
     - ``wake_vgb`` from VGB at 0 V, now also at ss_cold (row review_wake_vgb_start).
   * - 11
     - Found by the comparator's offset bench: the comparator's offset moves with the common mode
       by far more than the plan's 0.15 LSB, because the input pair has little room at VREF and 1.08 V and the latch's
       mismatch reaches the input.
     - high
     - Latch devices 4u x 0.4u and 80 fF integration took the change from 47 to 1.8 LSB at 3 sigma
       over six dies at ss_cold. Not closed; it needs the input pair off VREF or a preamplifier.
     - ``model`` (row mismatch_offset_cm, open).
   * - 12
     - Found by the capacitor-weight bench on the extracted core: the bottoms couple to T0 through
       the array's routing unevenly per unit, which put a step error of 1.09 LSB on code 511
       (cap_weights at tt, recorded with commit 0f5ce2d on 2026-12-24).
     - high
     - T0 leaves the array at its edge with its collector beside VSS (0.50 LSB), then the top
       straps were narrowed to 2 um and every open side of a unit got a stub, so that each unit
       carries four equal straps: 0.140 LSB at tt.
     - ``cap_weights`` (rows mismatch_carry_step, mismatch_array_dnl and mismatch_major_carry).
   * - 13
     - Found by the model: channels 1 to 3, simulated from the schematic, carried about 80 fF less
       on P than the drawn channel 0, so their LSB steps were 1.3 % short (0.4 LSB of DNL at codes
       32m - 1 of a nominal die).
     - medium
     - Their estimated top load now equals what channel 0's drawn array adds on T0 (103 fF with the
       2 um straps), and g reads 0.874 to 0.875 on all four channels.
     - ``model`` (rows dnl and inl), and its weights deck ``tb/model_weights.sp``.
   * - 14
     - Forced-code test mode: the rail is not refreshed while a frame holds, because P and the tops
       float, so a frame held for hundreds of clocks would let VGB droop.
     - medium
     - A frame must end within 23 decisions, which keeps the kicks at most 29 clocks apart as in
       a conversion; the datasheet states the rule and the tester uses 8 decisions a frame.
     - ``forced_code`` at tt holds 14 decisions with P - N unchanged (row forced_code_flip); the
       rail's droop over 29 clocks is row review_vgb_droop.
   * - 15
     - The tester's reference, a histogram with 64 conversions a code, is itself up to 0.17 LSB
       off the die's DNL because of the comparator's noise.
     - low
     - None in the design: the sweep is within 0.08 to 0.13 LSB of the die, and the row stays open.
     - ``tester`` (row tester_dnl, open; three settings in the design notes).

Review of the landed design
---------------------------

The landed design was read once more, looking for rows and tests that could not fail, circuit
constants typed into benches and figures that name no run. Each case below was rerun on its own
bench at one corner on 2026-12-25 (``signoff sim signoff/ancad.toml BENCH --corner C``, extracted
core), and the other corners wait for the next sign-off run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Test or run
   * - 1
     - review_vref_hold read VREF at clock rise 29 and 30 ns before it, but the hold's switches
       open after the rise (PRE_N crosses VDD/2 0.65 ns after it in conv), so both readings came
       before anything moved and the row read 0.0008 mV by construction, with ``as_printed`` to let
       so small a figure pass.
     - medium
     - conv takes the largest move of VREF from the rise to 6 ns after it against VREF 1 ns before
       the rise, and the post script fails unless the hold lies in that window with 3 ns to spare.
       ``as_printed`` is gone and the limit stays at 0.1 mV. VREF rose 6.0 mV just after the rise,
       from the charge of the switches that open at the hold; the trace and three attempts are in
       the design notes, and slower precharge gates take the row to 1.40 mV (sign-off run of 2026-12-25), still open.
     - ``conv`` at tt (row review_vref_hold, 1.40 mV, open); ``tests/test_measure.py`` (the larger
       move either way, a hold outside the window, a missing measure).
   * - 2
     - review_vgb_margin subtracted a typed 1.485 V from the lowest VGB of the gboost bench, which
       simulates neither P nor X, while bad_input shows P at 1.528 V.
     - medium
     - conv and wake take the lowest VGB and the highest of P, N, N', X and the four tops, the
       nodes behind a PMOS whose off-gate is at VGB, over each conversion from its range shift to
       15 ns after its clock 12, and print the worst conversion's difference. gboost no
       longer prints a margin. In wake's repeat of code 3 a node other than P and the tops (N, N'
       or X) reaches 1.463 V, above P's 1.439 V.
     - ``conv`` at tt (row review_vgb_margin, 0.105 V) and ``wake`` at tt (new row
       review_vgb_margin_wake, 0.074 V), both at every corner in sign-off;
       ``tests/test_measure.py`` (worst conversion in either order, a negative margin).
   * - 3
     - The charge share g was typed: one LSB at P of 0.886 mV in ``ancad/measure.py`` (g 0.907)
       and ``gain=0.907`` in ``tb/comp_delay.sp`` and ``tb/comp_offset.sp``, while the drawn array
       gives 0.875 at tt and 0.879 at ss_cold. review_comp_offset, core_comp_offset and
       review_vgb_step read about 3.6 % low, and comp_delay's overdrive was 0.48 mV.
     - high
     - comp_delay and comp_offset step every bottom by 10 mV before the clock starts and take g
       from P - N. comp_delay's second run steps by 0.5 mV / g and trims by the offset / g, and
       its post script now wants the overdrive within 5 % of 0.5 mV. wake takes one LSB at P
       from P - N before c4 and c5 of each conversion, 32 LSB apart. review_vgb_step moved from
       0.23 to 0.17 LSB, because its two residues of about 1 LSB lie on either side of the
       threshold and the 2 LSB between the thresholds does not scale with g.
     - ``comp_offset`` at tt (g 0.875, 0.156 LSB, also under ``signoff/core.toml``),
       ``comp_delay`` at ss_cold (g 0.879, overdrives +0.490 and -0.510 mV, 4.64 ns), ``wake``
       at tt (g 0.875, 0.17 LSB then, 0.099 LSB and met with the slower precharge gates); ``tests/test_measure.py`` (thresholds of each decision,
       the LSB from c4 and c5 in either sign, each conversion at its own LSB).
   * - 4
     - ``tests/test_model.py`` asserted an SNDR above 54 dB on stored ss_cold figures, which is the
       sndr row checked by a test of ours on stale inputs.
     - low
     - The test now holds the model to a known answer: a spread of 2 ns over the range in the
       sampling time constant makes a second harmonic of spread A^2 w / 2, which costs 5.38 dB
       against the quantisation noise by hand, and the model loses 5.38 dB; twice the spread
       would cost 10.3 dB. A second test checks that the sample lags a rising input.
     - ``tests/test_model.py``.
   * - 5
     - Figures without their run: the tester's by-hand figures in ``signoff/pending``, the flow's
       slacks by corner, the kick's 8 pC, code 511 "1.1 LSB narrow", a sleep budget, the core's
       picture, the transfer plot's squares in the wrong colour, and DNL and spectrum plots of one
       die next to rows at 3 sigma.
     - low
     - Each now names its command and date or is gone: the tester figures are rerun (item 7), the
       slacks come from ``make flow``, the kick draws 8.8 pC (gboost at tt), the 1.09 LSB step
       names commit 0f5ce2d, the sleep budget is dropped, the picture names its commit, the
       transfer plot fixes its colours and is drawn again, and the datasheet says the two plots
       show one worst die. The rows of ``signoff/pending`` name their runs.
     - Runs of 2026-12-25 named in the README, the datasheet and ``signoff/pending``.
   * - 6
     - ``make``, the README's main command, failed on a fresh clone in 0.7 s: it needs the drawn
       core's GDS, which ``all`` did not build, and every row read "not measured". Its output
       also said "met on the schematic" while the core was extracted.
     - medium
     - ``make`` builds the controller and the core, runs conv at tt into ``build/make/conv`` and
       prints ``python3 -m ancad.summary``: the four inputs in mV and LSB, the ideal codes beside
       the codes read, every conv row with its unit and limit, and which blocks were extracted.
     - A fresh clone of commit 7cfb676 (``git clone``, then ``HOME=$(mktemp -d) make`` and
       ``make test``): ``make`` exits 0 after 372 s with codes 4, 341, 682 and 1020, and ``make
       test`` passes 132 tests in 9 s, also on a clone where ``make`` has not run;
       ``tests/test_summary.py``.
   * - 7
     - tester_dnl cannot be met as written, because its reference, a 64-hit histogram, lies
       0.155 LSB from the die's exact DNL, and nothing held the sweep against the die itself. The
       comparison lived in the bench script, without tests.
     - medium
     - The lock now carries the row's out_of_reach records and ``signoff/pending`` its figure. The
       comparisons against the die, the histogram and the cycle ratio are in ``ancad/tester.py``
       with tests, and a new row holds the sweep within 0.1 LSB of the die's exact DNL. Frames take
       20 decisions instead of 8, which takes the sweep from 0.151 to 0.076 LSB of the die at a
       cycle ratio of 0.152.
     - ``tester`` (rows tester_sweep_dnl, 0.076 LSB, and tester_dnl, 0.159 LSB, open);
       ``tests/test_tester.py`` (a known level error and moved hits, the worst code in either
       order, missing and garbled inputs).
   * - 8
     - The power row's text did not say why the macro's power grew from the first cut's 15.0 uW
       to 21.5 uW.
     - low
     - The present schematic reads 19.46 uW and the extracted core 21.47 uW; VDD gains 1.35 uW and
       VREF 0.67 uW with the extracted wiring. The rest of the growth came with the circuit changes
       after the first cut, whose run recorded no split by supply.
     - ``power`` at tt on the extracted core and on a copy of the configuration without the core's
       layout (README, Results).
