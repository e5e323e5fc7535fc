# Ancad datasheet

Ancad is a four-channel, 10-bit, 1 MS/s single-ended SAR ADC hard macro on IHP SG13G2 for a
microcontroller. Each channel samples its input on the bottom plates of its own 5-bit split
capacitor array, which then serves as the MSB DAC. One comparator (a dynamic preamplifier ahead of a
StrongARM latch) and one 5-bit split LSB array behind a unit attenuation capacitor serve all four
channels. At the hold the sample is shifted by VREF/2, so the first decision costs no switching and
the comparator works near VREF ("A Single-Ended ADC with Split Dual-Capacitive-Array for
Multi-Channel Systems", Cho et al., sections II and III). The macro has no bias current, so it needs
no start-up time, and with EN low it draws only leakage. A forced-code test mode lets a production
tester measure every transition in a fraction of the clocks that a code histogram needs.

Every figure below names its source: the Python model of one die, the transistor schematic, or
the transistors with the drawn core extracted (Magic, capacitance only). Figures come from the
sign-off run that `.ci/run` made on a clean clone on 2026-12-25, unless a line says otherwise.

## Block diagram

```
 VIN0 -[STG x10]- bottoms of array 0 (U: 8 4 2 1 1, D: 8 4 2 1 1, unit C0) <- bottom drivers 0
                               |T0 -[TP0]- VREF
 VIN1..3 likewise        [SEL0..SEL3]
                               |
         VREF -[PREP]- P -----(+) preamp, StrongARM -> SR latch -> sar_ctrl  -> DOUT, DONE, CMPO
         VREF -[PREN]- N -----(-)     ^ CLKC
                               |      clock gate
                   [SEL twins x4]
                               |N' -[TPN]- VREF
      Cfix 30 C0 on N', Catt 2 C0 from N' to X, X -[PREX]- VREF
      X: LSB halves U' and D' (16 8 4 2 1) <- LSB drivers from VREF
 gboost: VGB rests at VREF and is kicked to 1.55 V for the switches on T, P, N, N' and X
```

## Pins

| pin | direction | function |
|---|---|---|
| VIN0..VIN3 | in | channel inputs, 0 to VREF, through at least 1 kOhm |
| VREF | in | 1.0 V reference, supply of the bottom-plate drivers and the kick |
| VDD, VSS | supply | 1.08 to 1.32 V analog supply |
| VDDD | supply | controller supply, same level as VDD |
| CLK | in | 16 MHz, 16 clocks a conversion |
| EN | in | low is power-down |
| SOC, CH[1:0] | in | start and channel, sampled at a CLK rise while idle |
| TM, FCODE[9:0] | in | forced-code test mode and the transition under test |
| DOUT[9:0], DONE | out | code, valid while DONE is high |
| CMPO | out | raw comparator decision in a forced frame |

EN, SOC, CH, TM and FCODE are synchronous to CLK: they change after a rising edge and have settled
by the next falling edge.

## Operating conditions

| condition | value |
|---|---|
| VDD, VDDD | 1.08 to 1.32 V |
| VREF | 1.0 V, source resistance up to 100 Ohm |
| temperature | -40 to 85 C |
| CLK | 16 MHz, 1 ns edges |
| input source resistance | 1 kOhm |
| continuous input range | VSS - 30 mV to VREF + 100 mV (0 to VREF converts) |

Below VSS - 30 mV the channel's sampling NMOS sees more than the kit's 1.6 V from gate to source
while the rail is kicked (1.66 V at VSS - 100 mV, bad_input at tt on the extracted core,
`signoff sim` of 2026-12-25), so such an undershoot is a fault condition only.
Inputs up to 100 mV beyond either end clip to code 0 or 1023 and leave the other channels' codes
alone (rows bad_input_low, bad_input_high and bad_input_neighbours).

## Conversion timing

A conversion of channel CH starts at the first CLK rise with EN and SOC high while idle, and with
SOC held high conversions follow back to back, one every 16 clocks (1 MS/s). The first CLK rise
after EN rises can already be a start, because the macro needs no warm-up.

| clock | event |
|---|---|
| 0 rise | hold: the sample is taken on the bottom plates |
| 0 fall | the channel's sampling switches open, its select switch closes |
| 1 rise | range shift |
| 2 to 11 | decisions c1 to c10 while CLK is high, one capacitor moved after each of c1 to c9 |
| 12 rise | DOUT and DONE |
| 12 fall | drivers release, the precharge switches close, the LSB bottoms return |
| 13 rise to the next 0 rise | acquisition: the sampling switches close for 187.5 ns (3 clocks) |

The comparator gives 1 when the input lies below the threshold under test, so bit k is the
complement of decision c(10 - k). The transition to code k lies at k VREF/1024, so the centre of
code k is (k + 0.5) VREF/1024.

## Forced-code test mode

A start with TM high runs a forced frame: the channel is sampled as in a conversion, and at the
fall of clock 1 the DAC takes the state in which a search compares at the transition T = FCODE.
From clock 2 on the comparator decides at every CLK rise, and CMPO holds each decision from the
following fall for one clock, so a tester reads it at the next rise. CMPO is 1 when the input lies
below T. The frame holds while SOC is low and TM high. A rise that finds SOC high (from clock 3 on)
or TM low gives the last decision, and the frame then ends through clocks 12 to 15 exactly as a
conversion does. A frame of n decisions takes n + 6 clocks. DONE stays low and DOUT keeps the last
code. `doc/test_mode.md` gives the details and the tester's sweep.

The gate-boost rail is refreshed only between frames, so a frame must end within 23 decisions,
which keeps the kicks at most 29 clocks apart as in a conversion (the rail's droop row covers 29
clocks). The tester sweep uses 23 decisions a frame.

## Comparator offset

The comparator is a dynamic preamplifier ahead of a StrongARM latch (README, Comparator). Its
untrimmed offset (mismatch_offset, about 9 LSB at 3 sigma over 30 dies, model bench on the extracted
core) is set by the preamplifier's input pair, four 5 x 0.5 um devices with 5 um2 a side. The
latch's own mismatch adds only a few tenths of a millivolt, because the preamplifier's gain divides
it. It is a share of the macro's untrimmed offset error, the same on every channel. Halving it
needs four times the pair's area, about four times its gate capacitance on P and N (some 40 fF a
side now, an estimate from the oxide, not measured), so g would fall by about 3 % and Cfix would
have to follow, and the common-mode kickback onto P and N would grow fourfold, with a differential
share set by the mismatch of the P and N networks. The preamplifier would also need a larger tail
capacitor to keep its gain, which costs energy.

## Results

The table is written by `python3 -m ancad.datasheet` from the reports of that sign-off run
(`build/signoff/ancad/report.json` and `build/signoff/core/report.json`). A row
marked open is listed with its reason and best figure in `signoff/pending`; a stretch row gates
nothing.

<!-- rows: generated by python3 -m ancad.datasheet from a sign-off run; edit that script -->
| row | what | figure, limit and corner | source | status |
|---|---|---|---|---|
| codes_typ | Codes within 2 LSB of ideal, four channels in turn, nominal devices, typical, transistors with extracted core | 0 LSB (at most 2) at tt | transistors, extracted core | met |
| codes | Codes within 3 LSB of ideal, four channels in turn, nominal devices, every corner, transistors | 1 LSB (at most 3) at ff_hot; 4 values from 0 to 1 | transistors, extracted core | met |
| wake_codes | First conversion after wake within 3 LSB, every corner, transistors | 1 LSB (at most 3) at ff_hot; 4 values from 0 to 1 | transistors, extracted core | met |
| wake_start | Conversion starts on the first clock after EN rises | 1 clock (at least 1, at most 1) at tt; 4 values from 1 to 1 | transistors, extracted core | met |
| comp_delay | Comparator decision at 0.5 mV overdrive, extracted, slow, 1.08 V, -40 C | 8.2546 ns (at most 15) at ss_cold | transistors, extracted core | met |
| comp_noise | Comparator input-referred noise, an estimate from .noise | 0.194304 mV rms (at most 0.5) at ff_hot; 4 values from 0.11075 to 0.1943 | transistors, schematic | met |
| dnl | Worst \|DNL\| over codes and channels at 3 sigma, model | 0.5360987 LSB (at most 0.8) at ss_cold, 3sigma of 30 samples; 8 values from 0.060542 to 0.5361 | model, from decks of the extracted core | met |
| inl | Worst \|INL\| over codes and channels at 3 sigma, model | 0.4859928 LSB (at most 1) at ss_cold, 3sigma of 30 samples; 8 values from 0.18905 to 0.48599 | model, from decks of the extracted core | met |
| sndr | SNDR near Nyquist at 1 MS/s at 3 sigma, model | 57.91514 dB (at least 54) at ff_hot_low, 3sigma of 30 samples; 8 values from 57.915 to 59.101 | model, from decks of the extracted core | met |
| sndr_stretch | SNDR near Nyquist at 1 MS/s at 3 sigma, model (stretch) | 57.91514 dB (at least 57) at ff_hot_low, 3sigma of 30 samples; 8 values from 57.915 to 59.101 | model, from decks of the extracted core | met (stretch, gates nothing) |
| offset | Offset error, untrimmed, model (reported) | -8.821026 LSB (no limit) at tt, 3sigma of 30 samples; 8 values from -9.326 to 9.6087 | model, from decks of the extracted core | reported, no limit |
| gain_error | Gain error, untrimmed, model (reported) | 0.149983 LSB (no limit) at tt, 3sigma of 30 samples; 8 values from 0.076987 to 0.6869 | model, from decks of the extracted core | reported, no limit |
| model_agree | Model codes agree with the transistor conversion, nominal devices, each corner | 0 LSB (at most 1) at tt; 4 values from 0 to 0 | model against transistors, extracted core | met |
| power | Analog supply plus VREF power at 1 MS/s, typical, transistors | 22.2534 uW (at most 30) at tt | transistors, extracted core | met |
| power_stretch | Analog supply plus VREF power at 1 MS/s, typical, transistors (stretch) | 22.2534 uW (at most 20) at tt | transistors, extracted core | missed (stretch, gates nothing) |
| logic_bench | Self-checking controller bench around the model, failures | 0 count (at most 0) (no corner) | RTL in Icarus | met |
| logic_reset | Reset test in Icarus, outputs unknown after reset | 0 count (at most 0) (no corner) | RTL in Icarus | met |
| tester_dnl | Forced-code tester sweep recovers DNL of a 64-hits-per-code histogram | 0.218 LSB (at most 0.1) (no corner) | RTL in Icarus, model die | missed, open |
| flow_violations | Controller routed by the kit's stock OpenROAD flow, DRC and antenna violations | 0 count (at most 0) (no corner) | routed netlist, OpenSTA | met |
| flow_setup_slack | Worst setup slack at the slow and fast corners with a 5% derate | 16.2091 ns (at least 0) (no corner) | routed netlist, OpenSTA | met |
| flow_hold_slack | Worst hold slack at the slow and fast corners with a 5% derate | 0.1204 ns (at least 0) (no corner) | routed netlist, OpenSTA | met |
| bad_input_low | Channel 0 driven 100 mV below VSS through 1 kOhm converts to 0 | 0 code (at least 0, at most 0) at tt; 2 values from 0 to 0 | transistors, extracted core | met |
| bad_input_high | Channel 3 driven 100 mV above VREF through 1 kOhm converts to 1023 | 1023 code (at least 1023, at most 1023) at tt; 2 values from 1023 to 1023 | transistors, extracted core | met |
| bad_input_neighbours | Codes 341 and 682 converted straight after the clipped channels | 0 LSB (at most 1) at tt; 2 values from 0 to 0 | transistors, extracted core | met |
| abort_codes | First conversion after EN falls at clock 6 of a conversion and rises 200 ns later | 0 LSB (at most 3) at tt | transistors, extracted core | met |
| abort_terminals | Highest voltage across a device of the boosted and coupled nodes around the abort (kit limit 1.6 V) | 1.5581 V (at most 1.6) at tt | transistors, extracted core | met |
| forced_code_flip | CMPO of forced frames at FCODE 511 and 512 flips around a DC input inside code 511 (the major carry), 14 decisions each | 1 flag (at least 1) at tt | transistors, extracted core | met |
| powerdown_current | Current of VDD, VDDD and VREF together with EN low and the clock running | 639.475 nA (at most 1000) at ff_hot; 4 values from 2.2654 to 639.48 | transistors, extracted core | met |
| idle_power | Power of VDD, VDDD and VREF together with EN high and no conversion (rail refreshed and kicked every 16 clocks) | 9.31011 uW (at most 15) at ss_cold; 4 values from 8.0667 to 9.3101 | transistors, extracted core | met |
| review_stg_ron_flat | Channel's parallel STG on-resistance spread over VIN 0 to VREF (sampling distortion) | 95.2866 Ohm (at most 110) at ss_cold; 2 values from 45.163 to 95.287 | transistors, schematic | met |
| review_comp_offset | Systematic comparator offset on the core with both arrays, nominal devices | 0.0147604 LSB (at most 0.3) at tt | transistors, extracted core | met |
| review_vgb_step | Change of P - N at the first decision that the wake kick leaves by coming after the hold, against the next conversion of the same input | 0.0990257 LSB (at most 0.1) at tt | transistors, extracted core | met |
| review_vref_hold | Largest move of VREF from the clock rise of a hold in conv to 6 ns after it, against VREF 1 ns before the rise | 1.4007 mV (at most 0.1) at tt | transistors, extracted core | missed, open |
| review_wake_vgb_start | First conversion after wake with VGB at 0 V and at VREF - 0.1 V when EN rises | 1 LSB (at most 3) at ff_hot_low vgb_start=0; 6 values from 0 to 1 | transistors, extracted core | met |
| review_vgb_max | Highest VGB over wake and two conversions | 1.559811 V (at most 1.57) at ss_cold; 4 values from 1.558 to 1.5598 | transistors, schematic | met |
| review_vgb_min | Lowest VGB while kicked | 1.5389 V (at least 1.53) at ff_hot; 4 values from 1.5389 to 1.5488 | transistors, schematic | met |
| review_vgb_droop | VGB droop per conversion | 14.153 mV (at most 15) at ff_hot; 4 values from -3.558 to 14.153 | transistors, schematic | met |
| review_vgb_margin | Lowest kicked VGB above the highest of P, N, N', X and the tops, each conversion of conv from its range shift (clock 1) to 15 ns after its clock 12 | 0.079631 V (at least 0) at tt; 4 values from 0.079631 to 0.10101 | transistors, extracted core | met |
| review_vgb_margin_wake | Lowest kicked VGB above the highest of P, N, N', X and the tops, each conversion of wake from its range shift (clock 1) to 15 ns after its clock 12 | 0.068583 V (at least 0) at ff_hot_low; 4 values from 0.068583 to 0.075746 | transistors, extracted core | met |
| review_terminals_conv | Highest voltage across a device of the boosted and coupled nodes during conv (kit limit 1.6 V) | 1.55923 V (at most 1.6) at ss_cold; 4 values from 1.5569 to 1.5592 | transistors, extracted core | met |
| review_terminals_wake | Highest voltage across a device of the boosted and coupled nodes during wake (kit limit 1.6 V) | 1.55887 V (at most 1.6) at ss_cold; 4 values from 1.5569 to 1.5589 | transistors, extracted core | met |
| review_terminals_edges | Highest voltage across a device of the boosted and coupled nodes while the inputs step by 1 V, through the STG closing at clock 13 (kit limit 1.6 V) | 1.55862 V (at most 1.6) at ss_cold; 4 values from 1.5545 to 1.5586 | transistors, extracted core | met |
| review_neighbour_edges | Code of channel 0 near full scale while the other inputs step by 1 V | 0 LSB (at most 3) at tt; 4 values from 0 to 0 | transistors, extracted core | met |
| model_typ_dnl | Worst \|DNL\| over codes and channels of a nominal die, model | 0.164951 LSB (at most 0.8) at tt | model, from decks of the extracted core | met |
| mismatch_carry_step | Systematic step error at the carries between the arrays, codes 32m - 1 to 32m, nominal devices | 0.159655 LSB (at most 0.16) at ff_hot; 4 values from 0.13459 to 0.15965 | transistors, extracted core | met |
| mismatch_array_dnl | Channel 0 and LSB array DNL from the capacitor weights at 3 sigma over 30 dies (the arrays' share of the DNL budget) | 0.4037377 LSB (at most 0.53) at tt, 3sigma of 30 samples; 2 values from 0.069597 to 0.40374 | transistors, extracted core | met |
| mismatch_major_carry | DNL of code 511 from the capacitor weights, sigma over 30 dies (target of the channel array) | 0.1279265 LSB (at most 0.12) at tt, sigma of 30 samples | transistors, extracted core | missed, open |
| mismatch_offset_cm | Change of the comparator offset on the core over N at VREF and VREF +/- 30 mV, 30 dies at 3 sigma | 0.1922794 LSB (at most 0.25) at ss_cold, 3sigma of 30 samples; 8 values from -0.094004 to 0.19228 | transistors, extracted core (the model bench's comparator deck) | met |
| mismatch_offset | Comparator offset on the core at VREF, untrimmed, 30 dies at 3 sigma (reported) | -9.293166 LSB (no limit) at tt, 3sigma of 30 samples; 8 values from -9.6025 to 9.0795 | transistors, extracted core (the model bench's comparator deck) | reported, no limit |
| tester_sweep_dnl | Forced-code tester sweep's DNL within 0.1 LSB of the model die's exact DNL at every code | 0.0897347 LSB (at most 0.1) (no corner) | RTL in Icarus, model die | met |
| core_comp_offset | Systematic comparator offset on the extracted core with both arrays, nominal devices | 0.0147604 LSB (at most 0.3) at tt | transistors, extracted core | met |
<!-- end of rows -->

## Plots

The plots are made by `python3 -m ancad.plots` (matplotlib) from the same run, and the core's
picture by `layout/plot_core.py`.

DNL and INL of the die with the worst DNL of the run (30 dies at each of the four corners), on
its worst channel (model; die 9 at ss_cold, channel 0, in the run of 2026-12-25). The plot shows
that one worst die, while the dnl and inl rows give 3 sigma over 30 dies at each corner, so its
peak (about 0.5 LSB at code 511) is not the row's figure:

![DNL and INL](dnl_inl.png)

Spectrum of the die with the lowest SNDR over the run, on its worst channel (model, noise from a
fixed seed; die 25 at ff_hot_low, channel 1, 58.0 dB, in the run of 2026-12-25). It too is one
worst die, while the sndr row gives 3 sigma over 30 dies (57.92 dB at ff_hot_low):

![Spectrum](spectrum.png)

Transfer curve of channel 0 of the nominal die at tt (model), with the codes that the transistors
gave in conv (circles) and agree (squares) at tt, from the same run (extracted core):

![Transfer curve](transfer.png)

Power by supply at tt, converting at 1 MS/s (power) and idle with EN high (powerdown), transistors
with the extracted core, from the same run:

![Power by supply](power.png)

The drawn core (channel 0's array, the LSB array, the select switches and the comparator), drawn
by `layout/plot_core.py` from `build/layout/ancad_core.gds` as `make layout` builds it from
`layout/core.py`, with the comparator's preamplifier (drawn on 2026-12-25):

![Core layout](core_layout.png)
