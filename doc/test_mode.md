# Forced-code test mode

The production tester measures linearity through a forced-code mode instead of a long code
histogram. A start with TM high samples the selected channel as a conversion does, and then the
DAC is set to the state in which a normal search compares at the transition T = FCODE. The
comparator fires on every clock after that, and CMPO streams its raw decisions. With the input at
a DC level, the share of ones on CMPO tells the tester whether the input lies below T, and the
level where that share crosses one half is the transition level.

## Pins

| pin | direction | function |
|---|---|---|
| TM | in | taken at the start like CH: a start with TM high runs a forced frame; TM low at a rise ends one |
| FCODE[9:0] | in | transition under test, taken at the start |
| CMPO | out | raw decision of the forced frame's previous clock, 1 when the input lies below T; low outside forced frames |

TM and FCODE are synchronous to CLK like SOC and CH. With TM low the macro behaves exactly as
without the test mode.

## DAC state

The decisions above FCODE's lowest set bit are taken from FCODE's bits, and each of their
capacitors is moved as a search that reached T would have moved it. For example FCODE = 512 leaves
the array as the range shift left it (the first decision of a search), and FCODE = 511 moves U8
down, D4, D2 and D1 up and U'16 to U'1 down, which is the state of the last decision on the way
to code 511. FCODE = 0 names no transition and leaves the array as 512 does.

## Timing

A forced frame keeps the phases of a conversion up to clock 10, where it stays while SOC is low
and TM high.

| clock | event |
|---|---|
| 0 rise | hold, with TM, FCODE and CH taken |
| 0 fall | STG opens, SEL closes |
| 1 rise | range shift |
| 1 fall | every capacitor of the decisions above T moves at once |
| 2 rise and every rise after it | the comparator decides while CLK is high |
| fall after each decision | CMPO takes the decision and holds it for one clock, so the tester reads it at the next rise |
| first rise from 3 on with SOC high, or any rise with TM low | the last decision (phase 11); with TM low at rise 1 there is none |
| 1 to 4 rises later | clocks 12 to 15 of a conversion: SEL opens, drivers release and STG closes, refresh and kick |
| 5 rises after the last decision | the next frame starts here if SOC is still high |

A frame with n decisions therefore takes n + 6 clocks back to back, and with SOC held high
throughout it decides twice. DONE stays low and DOUT keeps the last code through a forced frame.
The first decision comes 31 ns after all of the frame's capacitors have moved, which is as long as
a search gives a single capacitor.

Nothing refreshes the gate-boost rail while a frame holds, because P and the tops float, so VGB
droops by leakage over a long hold. A frame must end within 23 decisions, which keeps the kicks at
most 29 clocks apart as in a conversion. The forced_code bench holds 14 decisions without a
visible change of P - N, and the tester takes the full 23 decisions a frame.

## Tester sweep

`ancad/tester.py` gives each transition five frames of 23 decisions. The first frame of
transition k sits at T(k - 1) + 1 LSB. While every frame has seen all ones or all zeros, the next
one walks out by 1/4, 1/2, 1 LSB and so on, or halves the gap between an all-ones and an all-zeros
frame. After that each frame goes to the level that the frames so far point to, where a frame with
a share s of ones points the noise times the inverse normal distribution of s above its own
level. For example, with 0.16 LSB of noise a frame with 19 ones in 23 sits about 0.15 LSB below
the transition. Most decisions therefore fall within a fraction of the noise of the transition,
where they tell the most. The level of each transition is the maximum-likelihood fit of one
Gaussian decision curve through its frames, with one width for the whole sweep.

The comparator noise is measured on the first 32 transitions, whose frames alternate 1/8 LSB
either side of the aim, because frames gathered at the level give too narrow a width. The sweep
uses it to aim and reports it as noise_lsb.

`tb/logic/run.py tester` runs the sweep in Icarus around one model die and holds its DNL against
the die's exact DNL (row tester_sweep_dnl, at most 0.1 LSB) and against a histogram of the same
die with 64 conversions per code (row tester_dnl, open, because the histogram itself lies about
0.20 LSB from the die). `signoff sim signoff/ancad.toml tester` on 2026-12-25, with the model die
of the extracted core at tt, read:

| figure | meaning | value |
|---|---|---|
| sweep_dnl_err_lsb | largest DNL error of the sweep against the die's own transitions | 0.090 LSB |
| histogram_dnl_err_lsb | the same for the 64-hit histogram | 0.201 LSB |
| dnl_diff_lsb | largest difference of the sweep's DNL from the histogram's over codes 1 to 1022 | 0.218 LSB |
| cycle_ratio | clocks of the sweep over clocks of the histogram (16 a conversion) | 0.141 |
| noise_lsb | comparator noise that the sweep measured | 0.171 LSB |

The margin to 0.1 LSB is thin. `doc/design_notes.md` gives the other runs and the spread over
noise seeds.
