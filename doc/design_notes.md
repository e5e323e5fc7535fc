# Design notes

Each failure met while building the first cut, with its cause and the fix. Figures come from
schematic runs of the named bench (`signoff sim signoff/ancad.toml BENCH --corner C`).

## Comparator and latch

**Decision followed the previous one.** With a plain NAND latch on DP and DN, -0.5 mV still made Q
rise on the standalone comparator bench. The latch's gates load DP and DN differently in its two
states, which acts as an offset above 0.5 mV that follows the last decision. Each latch input now
drives a small inverter pair first, so both inputs see the same load at every evaluation, and
+/-0.05 mV resolves at tt.

**.noise at the latch's balance point gave 45 mV.** With CLK high at DC the latch settles with the
tail node near 70 mV, so the input pair is in triode and has almost no gm. The noise deck now holds
DP, DN and the pair's drains at their integration levels through inductors that are shorts at DC,
which gives 5.9 nV/sqrt(Hz) at tt. The inductors are 1 nH for the transient that measures the
integration time, since 1 GH ones stop it from starting, and are altered to 1 GH before .noise.

**Offset of 15 LSB sigma, moving with the common mode.** comp_cm over 30 dies at ss_cold read
an offset change of 34.9 LSB at 3 sigma across +/-30 mV of common mode (1.84 at ff_hot), against
0.25 LSB. With P and N near VREF and VDD at 1.08 V the input pair has about 0.1 V of room before X
and Y reach the latch's threshold, so the latch devices' own mismatch reaches the input with a
gain near one, and that gain moves with the common mode. Three attempts, each over six dies at
ss_cold (`signoff sim signoff/ancad.toml comp_cm --corner ss_cold --samples 6`):

| attempt | change at 3 sigma | offset at 3 sigma | decision at ss_cold |
|---|---|---|---|
| first cut: latch 2u x 0.13u, 20 fF integration | 47 LSB | 57 LSB | 2.97 ns |
| latch 4u x 0.4u in two fingers | 3.6 LSB | 10.6 LSB | 2.70 ns |
| and 80 fF integration | 1.8 LSB | 7.4 LSB | 3.69 ns |
| latch 4u x 1u, 160 fF integration | not resolved in comp_cm's 16 ns clock | | 8.9 ns |

The comparator takes the third row. The row stays open: closing it needs more room for the input
pair, for instance a comparator whose inputs are not at VREF, or a preamplifier.

**Offset of 1.3 mV on the core.** On the core bench the comparator decided P < N for every
overdrive up to 1.5 mV, although the standalone bench resolved 0.05 mV. The clock edge pulls P and
N about 40 mV down in common mode, and the channel bottoms sit behind their drivers' on-resistance
(about 4 kOhm per C0) while Cfix went straight to VREF and VSS, so N was the stiffer node and part
of the kickback appeared as P - N. Cfix now reaches VREF and VSS through twins of the channel
drivers (bottom_switch, scale 15, held on), and comp_offset reads 0.03 LSB at tt. The same
offset measured with N raised 30 mV, as at the end of a conversion of code 3, is also 0.03 LSB.

**The first comp_delay bench left the other channels' tops soft.** Tied to VREF through 2 kOhm
with no capacitance, T1 to T3 followed the kickback through the off select switches, while the off
twins sat on the stiff N'. The bench now carries the three other arrays with their top switches, as
the top level does.

**P 1.63 V at ff_hot.** When the comparator resets after a decision with P near 1.49 V, the
input device's channel leaves its gate, and the small P node jumped about 140 mV before the select
switch shared it with T0. At ff_hot that was 1.63 V, above VGB and the kit's 1.6 V. P and N now
carry 400 fF of ballast each, which takes g from 0.97 to 0.91 and the jump to about a quarter.

**Offset moves with common mode, open.** comp_cm searches the comparator's switching point on the
core with the kit's mismatch at N = VREF and VREF +/- 30 mV, the range that N covers during the
LSB search. With nominal devices the three levels agree within 0.02 LSB at tt, but over 30 dies
the offset at VREF has a sigma of 15.2 LSB at ss_cold and 4.5 LSB at ff_hot, and it moves across
the levels by 10.2 LSB on average at ss_cold (30.9 on the worst die) and 0.55 LSB at ff_hot (1.87).
The row asks for 0.25 LSB at 3 sigma and reads 34.9 and 1.84. We reran the deck of tt sample 1 by hand with mm_ok=0 on
some comparator devices. With mismatch only in the input pair and the tail it read 0.73 LSB of
offset and a change of 0.03 LSB, and with only the pair matched -8.5 LSB and 2.9 LSB (leaving
devices out may change the other devices' draws, so these are two dies rather than one). The
offset and its dependence on common mode therefore come mostly from the cross-coupled and reset
devices (2 and 1 um by 0.13 um). Their mismatch reaches the input through the integration gain,
which follows the pair's overdrive and so the common mode. The 5.2 um2 pair that the design review
asked for is not the limit. The comparator needs larger latch devices or more gain ahead of the
latch before the row can be met, and mismatch_offset_cm stays on the open list until then.

**Offset moved with N's level at 1.08 V: a dynamic preamplifier.** mismatch_offset_cm read 1.35 LSB
at 3 sigma at ss_cold (limit 0.25), and the change repeated at every carry between the arrays, so
DNL read 1.11 LSB and INL 1.41 LSB at 3 sigma at ff_hot_low (limits 0.8 and 1.0). The StrongARM's
inputs sat at VREF = 1.0 V with VDD at 1.08 V, so X - Y reached only about 4.6 times the input
before the pair went into triode, and that gain fell steeply with N's level. The latch's own
mismatch then reached the input through a gain that moved with the common mode.

The comparator now has a dynamic preamplifier ahead of the StrongARM, after the capacitor-tail
preamplifiers of "A 10-bit Charge-Redistribution ADC Consuming 1.9 uW at 1 MS/s" (van Elzakker et
al.) and "A 1.2-V Dynamic Bias Latch-Type Comparator in 65-nm CMOS With 0.4-mV Input Noise" (Bindra
et al.). When CLK rises, the NMOS pair fills the tail capacitor CT until its own VGS stops it, so
the outputs OP and ON fall from VDD by a bounded amount, about 0.15 to 0.2 V. The StrongARM keeps
its devices, takes OP and ON crossed over as its inputs (so DP still falls for P above N), and fires
on a copy of CLK delayed inside the cell. Its 80 fF integration caps are gone, since the
preamplifier's gain divides the latch's offset. The cell has no bias current.

| device | size | why |
|---|---|---|
| input pair xpa1, xpa2 (INP), xpb1, xpb2 (INN) | 5u x 0.5u each, two a side | 5 um2 a side as the old pair, drawn as a common-centroid quad |
| tail switch xtail, S to CT | 0.3u x 1u | limits the first current, so the pair starts near weak inversion |
| CT, xct1 and xct2 to VSS | 2 x cap_cmim 6.5u x 6.5u (about 130 fF) | sets the outputs' fall; larger puts the pair in triode at ff_hot_low |
| CT reset xreset, from its own inverter | 0.5u x 0.13u | overlaps the tail switch for one inverter delay only |
| precharge xprea, xpreb to VDD | PMOS 1u x 0.13u | |
| output caps xcoa, xcob | cap_cmim 8u x 8u (about 100 fF) each | swallows the latch's kick, see below |
| latch clock | NMOS 0.15u x 4u on cap_cmim 3u x 3u, then a 2u PMOS / 0.15u x 1u NMOS driver | 3.65 ns at ss_cold, 2.7 ns at tt, 2.15 ns at ff_hot, 2.76 ns at ff_hot_low |
| StrongARM | devices as before, no integration caps | |

We met three things on the way, each found on a standalone switching-point search with the kit's
mismatch over 6 to 30 seeds (a screening deck outside the project; the figures below are from the
project's benches):

- The latch kicks OP and ON. When its tail switches on, the gate capacitance of its 10 um input pair
  pulls OP and ON down, and with only those gates on the nodes the preamplifier went into triode
  during the decision. The latch's share of the offset then moved by 40 % over +/-30 mV of N. With
  about 100 fF on each output the same six ss_cold dies moved by 9 uV.
- ff_hot_low leaves the pair little room. At 85 C and the fast corner its VGS in weak inversion is
  only about 0.22 V, so S sits near 0.78 V and OP and ON may fall by about 0.19 V before the pair
  leaves saturation. A CT that gives more at the other corners puts ff_hot_low in triode at +30 mV,
  where the gain then drops by 20 to 60 %. With the present CT the preamplifier's gain when the
  latch starts is 4.0 at ss_cold, 3.4 at tt, 2.9 at ff_hot and 2.8 at ff_hot_low (gain_pre of
  comp_noise), not the 6 that was hoped for, but it moves by about 1 % or less over +/-30 mV at
  every corner, and that is what the row needs.
- The preamplifier has not settled when the latch fires at ss_cold: its gain is about 4 there and
  would reach 6.4 by 12 ns. A longer delay would help ss_cold, but the kit-inverter delay is only
  1.3 times shorter at ff_hot_low, where the pair would then be in triode. The current-limited tail
  keeps the gain's dependence on N's level under 0.5 % at ss_cold all the same.

The model's comparator deck first searched each level to 62.5 uV, and a die's change then came in
steps of that size: nominal dies read 0.06 mV, one step, at every corner. The deck now ends every
search at 31.25 uV. The solver then had to follow: the preamplifier's outputs carry a decision as a
few hundred microvolts on a 0.2 V common-mode fall, so reltol=1e-4 moved switching points by up to
66 uV on mismatch dies and reltol=1e-3 by up to 0.3 mV, while 3e-5 agrees with 1e-5 within 0.2 uV.
On the same 30 ff_hot dies the row read 0.261 LSB with 62.5 uV steps at reltol=1e-3, 0.204 LSB with
31.25 uV steps, and 0.139 LSB with 31.25 uV at reltol=3e-5, where the deck now runs
(doc/ci_time.md).

Figures on the core: the drawn core is not yet redrawn for the new comparator, so these runs took
the extraction of the present layout, took out the old comparator's devices and the parasitics of
its inner nets, and put the new schematic comparator in its place, keeping the wiring of P, N, CLKC,
DP and DN (a netlist made for these runs, through `extracted` in a copy of `signoff/ancad.toml`).
The model rows, comp_delay, comp_offset and conv come from `signoff sim` of that copy (the model
with `--samples 30 -j 3`), and comp_noise and the energy, which need no core, from `signoff sim
signoff/ancad.toml BENCH --corner C`, all on 2026-12-25.

| figure | tt | ss_cold | ff_hot | ff_hot_low | before |
|---|---|---|---|---|---|
| offset_change_lsb, 3 sigma (0.25) | 0.123 | 0.099 | 0.139 | 0.172 | 1.35 at ss_cold |
| dnl_lsb, 3 sigma (0.8) | 0.500 | 0.469 | 0.517 | 0.489 | 1.11 at ff_hot_low |
| inl_lsb, 3 sigma (1.0) | 0.443 | 0.425 | 0.451 | 0.460 | 1.41 at ff_hot_low |
| sndr_db, 3 sigma (54) | 58.31 | 58.10 | 57.84 | 57.85 | 55.10 at ff_hot_low |
| comp_offset_lsb, 3 sigma | -8.21 | -8.12 | -8.42 | -8.48 | -8.34 at ss_cold |
| comp_noise, mV rms, .noise estimate (0.5) | 0.153 | 0.111 | 0.194 | 0.191 | 0.107 at tt, 0.067 to 0.153 |
| energy a decision, comparator and clock gate, fJ | 422 | 319 | 584 | 367 | 499, 408, 629, 425 |

comp_delay at ss_cold reads 6.41 ns (limit 15, 4.65 ns before), review_comp_offset at tt 0.147 LSB
(limit 0.3), and conv at tt converts codes 3, 341, 682 and 1020 as 4, 341, 682 and 1020 (1 LSB, as
before). The energy is the mean over twelve decisions of a conversion at 16 MHz, from 256 mV down to
0.125 mV at the input (the comparator bench); the "before" column is the old cell in the same bench.
The comparator's own share is 368, 281, 483 and 314 fJ against 440, 365, 523 and 368 fJ. The
preamplifier takes about 80 fC a decision at ff_hot, while the latch no longer charges 160 fF of
integration caps.

The noise figure now covers the preamplifier too: it is frozen where CT fills at its mean rate over
the window from CLKC to the latch's regeneration, and the latch's own share, from the old method at
its inputs, is divided by the preamplifier's gain when it starts. At tt the preamplifier gives 0.145
mV and the latch 0.047 mV at the input, 0.153 mV together, against 0.107 mV for the old StrongARM
alone. The pair's shot noise falls only with the charge it passes, which CT bounds to about 60 fC at
tt. The model's SNDR still reads 57.8 dB or more at 3 sigma at every corner.

**With the preamplifier on the extracted core.** The figures above came from a stand-in netlist
while the core was being redrawn. On the drawn and extracted core (`signoff sim
signoff/ancad.toml model --corner C --samples 30`, 2026-12-25, 30 dies at 3 sigma) the offset
change over N reads 0.087, 0.192, 0.143 and 0.134 LSB at tt, ss_cold, ff_hot and ff_hot_low
(limit 0.25), DNL 0.48, 0.54, 0.46 and 0.51 LSB (limit 0.8), INL 0.45, 0.49, 0.46 and 0.46 LSB
(limit 1.0) and SNDR 58.5, 58.1, 58.0 and 57.9 dB, so the 57 dB stretch row is met as well.
comp_delay at ss_cold reads 8.26 ns on the extracted core against 5.8 ns on the schematic, mostly
the wiring of the delay's slow node and of the latch clock (layout notes).

**VDD power rose with the preamplifier.** The power bench at tt on the extracted core read 7.49 uW
from VDD after the new comparator, against 6.72 uW before (`signoff sim signoff/ancad.toml power
--corner tt`, 2026-12-25), although the comparator bench on the schematic takes 422 fJ a decision
against 499 fJ for the StrongARM alone. The difference must come from the extracted cell: the latch
clock carries 27.8 fF of wiring and the delay's slow node 7.0 fF, and the slow node's edge drives
the restoring inverter through its switching point for longer. It has not been split by net yet,
and the item is on the open list.

## Switches and gate boost

**Wider PMOS fingers gave more on-resistance.** A 40 um PMOS read 1.4 kOhm and a 20 um one 470 Ohm.
The kit's PSP model misbehaves for single fingers wider than about 10 um, so every finger is kept at
2.5 um or less.

**STG on-resistance spread of 129 Ohm at ss_cold.** Narrow NMOS fingers (0.32 um per C0) were weak at
mid-range. Widening the NMOS helps more than the PMOS: 0.48 um NMOS and 1.2 um PMOS per C0 give
95 Ohm. The STG PMOS well sits at VREF, not VGB, because body effect made the spread 1.5 times larger.

**VGB drooped 47 mV per conversion.** About 0.5 pC left VGB in each conversion, 70 % of it charging
the STG PMOS gates when the sampling switches open at clock 0 fall. STG_N now swings to VDD from a
kit inverter on the controller supply. That is safe because BOT and VIN never exceed VREF, and the
NMOS gates, which still need VGB, charge at clock 13 rise while the refresh switch holds VGB at VREF.

**The rail never started at ss_cold.** After the controls moved to kit inverters, conv at ss_cold
started with KICK and REFRESH both high at the operating point and VGB low. The kick interlock runs
from VGB, so kick_n could not rise to the driver's VREF, the driver held Ck's bottom at VREF, and
the refresh interlock, which waits for that bottom to fall, never closed the switch. VGB never
passed 0.89 V and code 3 read 202. The same lock can follow any power-up. A 20 um NMOS on Ck's
bottom, gated by NOT KICK from VDD, now pulls the bottom down while KICK is low. It overpowers the
driver only until VGB is refreshed. wake_vgb from VGB at 0 V now runs at ss_cold too.

**Refresh dumped VGB into VREF.** The refresh switch closed a few ns before the un-kick finished, so
VREF jumped 0.12 V at clock 13 rise and VGB came back 7 mV short. A 60 um refresh switch brings the
shortfall under 3 mV.

**Wake conversions 5 LSB high.** The first conversion after EN read 8 for code 3 and 1023 for
code 1020 at tt. The kick, which came with EN 31 ns before the first sampling edge, draws about 6 pC
from VREF through its 100 Ohm source, so VREF dipped 70 mV. Tk follows VREF only through TPk
(about 26 ns), N' also through Cfix's VREF half at once, and VIN0 was pulled through the array, so
at the sampling edge T0 - N' was -2.9 mV and the bottoms 2 mV high. Larger top switches (four
times the width) did not move the codes. VGB is needed only from the range shift on, so the
controller now kicks at the first falling clock edge after EN, when the tops float. Each Tk
carries three off select switches like the twins on N', so the kick moves Tk and N' alike.

**A kick 31 ns before a sampling edge, idle and at wake.** The fix above covered only a wake with EN
rising while CLK is low. Idle, the rail is refreshed at the rise into phase 13 and kicked at its
fall, and a start may come at the next rise. conv with SOC arriving for that rise read code 3 as
11 at tt (four-finger top switches, `signoff sim signoff/ancad.toml conv --corner tt`), and a wake
with EN rising while CLK is high read 1023 for code 1020. The controller now arms the first kick
after EN only once a rise has passed, and an idle refresh whose fall finds SOC high goes on until
the conversion's clock 0 fall, where the kick follows. SOC is synchronous, so it is settled at
that fall. Both kinds of conversion sample with VGB held at VREF and are kicked while P, N and the
tops float, which wake.vgb_step_lsb measures. We first let VGB float from the refresh's end to the
kick instead, and the idle start read code 3 as 4 at tt.

**Tops at 1.62 V when the STG close at clock 13.** Every bottom floats from clock 0 fall, and at
clock 13 rise it jumps to its input's new level. A top is held only through its TPk, so it follows
part of the jump: in conv_edges VIN1 stepped from 0 to 1 V and T1 reached 1.62 V at tt, with that
voltage across TP1's gate and the select switches on T1. TPk and its twin TPN now have four
fingers (a time constant near 6.5 ns on 5 pF), and T1 peaks at 1.36 V. PREP, PREN and PREX keep
one finger, since every finger's gate is charged from VGB at each hold.

**VGB droop of 19 mV over 29 clocks.** A start on the rise that would refresh the idle rail skips
that refresh, so its kick follows the last one by 29 clocks, and the four-finger TPk and TPN draw
more gate charge at each hold. The gboost bench with that gap read 19.4 mV at ff_hot. Ck and the
ballast are both 40 % larger (about 33 pF on VGB), which keeps the kick ratio and gives 13.3 mV.
The kick now draws 8.8 pC from VREF every 16 clocks (gboost at tt, `signoff sim signoff/ancad.toml
gboost --corner tt`, 2026-12-25).

**LSB bottoms 0.54 V below VSS.** At clock 12 fall the D' bottoms return to VSS and X drops by up to
0.48 V, and an LSB bottom already at VSS follows it down to the junction clamp before its driver
catches up. With the driver's gate at VDD that put 1.74 V from gate to drain at tt. The LSB
drivers now have an input stage from VREF, so their output gates swing 0..VREF and the worst case
stays near 1.55 V.

**VREF moved 6 mV at the hold.** review_vref_hold read 5.99 mV at tt: at clock rise 29 VREF rose
5.99 mV 0.65 ns after the rise and dipped 0.64 mV at 2.1 ns (`signoff sim signoff/ancad.toml conv
--corner tt`, extracted core, 2026-12-25). We reran that deck by hand up to rise 31 with every group
of devices on VREF behind its own 0 V source. Only the top switch of the channel being converted
(TP1 in this conversion) opens at the hold, together with PREP, PREN, TPN and PREX; TP0, TP2 and
TP3 stay on. TP1_N crosses VDD/2 0.67 ns after the rise and PRE_N 0.82 ns after it. The charge
that each group put onto VREF was:

| group on VREF | 0 to 0.65 ns | 0 to 1 ns | 0 to 6 ns |
|---|---|---|---|
| TP1, four fingers | 6.7 fC | 10.8 fC | 10.8 fC |
| TPN and PREX, four fingers each | 4.6 fC | 16.2 fC | 17.7 fC |
| PREP and PREN, one finger each | 1.0 fC | 3.9 fC | 4.2 fC |
| gate boost (kick driver) | -2.8 fC | -13.2 fC | -51.6 fC |
| LSB drivers and Cfix driver twins | -2.2 fC | 0.6 fC | 10.5 fC |
| TP0, TP2 and TP3, on | -1.6 fC | -3.3 fC | 1.2 fC |
| bottom switches, off select switches, core wiring | -1.1 fC | 0.5 fC | 0.5 fC |
| total, leaving through the bench's 100 Ohm | 4.7 fC | 15.4 fC | -6.7 fC |

The opening switches give 2.0 to 2.7 fC a finger, their channel charge and gate overlap as the gate
rises from 0 to VGB. VREF has only about 1.3 pF of its own on chip, so 5 fC in half a nanosecond is
the 6 mV spike. The dip that follows comes from the gate boost: the shifters charge the switch
gates from VGB, which sags by about 5 mV, and the kick driver then refills Ck's bottom from VREF,
about 50 fC over the next 5 ns.

The spike is nearly common to both sides. With the bench's 100 Ohm cut to 0.01 Ohm in the same
deck, T1 took 0.046 mV less from the hold, N' 0.085 mV less and P and N 0.317 mV less each,
and P - N before every one of the ten decisions of that conversion moved by the same 0.038 mV
(0.044 LSB at P). The difference comes from TP1 opening 0.15 ns ahead of TPN, on a VREF that has
not risen as far. Each top's own pedestal is larger than the share it takes from VREF: with the
0.01 Ohm source T1 still ended 2.04 mV above VREF and N' 1.84 mV.

We made three attempts. The first two were tried on copies of conv's deck in build/ (the run
folder's run.sp and .spiceinit, run to rise 31 with `ngspice -b -r out.raw run.sp`), the third
in the macro:

| attempt | row figure | P - N at c1 from VREF | run |
|---|---|---|---|
| before | 5.99 mV | -0.038 mV | conv at tt, and the 0.01 Ohm copy |
| dummies of half width on VREF, gates on the shifters' complementary outputs | 6.70 mV | -0.021 mV | hand copy |
| cap_cmim from VREF to VSS, 200 pF (132,500 um2) | 0.16 mV | -0.066 mV | hand copy |
| the same, 400 pF (265,000 um2) | 0.11 mV | -0.41 mV | hand copy, to the end of the conversion |
| precharge gates that rise over 1 to 1.5 ns, equally slow | 1.01 mV | +0.010 mV | conv at tt |
| the same, TPk_N faster than PRE_N (kept) | 1.42 mV | -0.019 mV | conv at every corner |

The dummies cancel the charge but not its timing. The complementary output of a shifter moves up to
0.15 ns away from its true output, so VREF swung +5.95 and -6.70 mV, and they would have added about
half the switches' gate charge to VGB at every clock 12 fall.

A capacitor on VREF meets the row only near 400 pF, three and a half times the core's area, and it
hurts the conversion. Behind the 100 Ohm source it sets a time constant of 40 ns, so VREF no longer
recovers between bit trials. It sat 0.69 mV low at the hold, and P - N before the ten decisions
moved by 0.26 to 0.48 LSB against the stiff source. 200 pF already moved P - N at c1 by 0.066 mV,
more than the spike did without it.

The precharge gates now come from level_shift_slow, whose OUTB rises through an always-on PMOS
(0.6 um x 1.2 um for a TPk_N with four fingers, 0.7 um x 1.2 um for PRE_N with ten). PRE_N
crosses VDD/2 2.0 ns after the rise instead of 0.8 ns, and TP1_N 1.2 ns after it. That costs
nothing, because the sample is taken when the STG open at the fall, 31 ns later. The switches'
charge then arrives over a few nanoseconds while the kick driver's refill draws from VREF, and
the two partly cancel. The rest of the figure comes from the shifters' own flip at 0.55 ns, which
twitches the gates by 15 to 30 mV through the output stage before the slow rise starts.

We first slowed both gates alike (0.24 um for a TPk_N), which read 1.01 mV. It also cut T1's own
pedestal by 0.32 mV and N' only 0.07 mV (stiff source), so P - N before c1 moved by
-0.175 mV and conv read code 3 as 5 at ss_cold (codes 2 LSB, against 1 LSB before). TP1_N now
rises faster than PRE_N, which keeps T1 0.050 mV above N' (0.195 mV before the change) and reads
4, 341, 682 and 1020 at every corner, with the row at 1.42 mV at tt, 1.44 mV at ss_cold, 1.45 mV
at ff_hot and 1.35 mV at ff_hot_low. Other variants, all with both gates alike, read worse: the
series PMOS on the output side, 1.37 mV, a minimum-width pull-down, 1.07 to 1.25 mV, and a long
output PMOS (0.6 um x 2.5 um) without the series device moved the hold to 3.8 ns, past the
bench's window. The gboost bench drives its TPk and PRE shifters the same way, and reads a droop
of 14.15 mV at ff_hot (13.96 mV in the sign-off run) with the lowest VGB at 1.5389 V (1.5402 V).
wake at tt now reads review_vgb_step at 0.097 LSB (0.17 LSB before), within its 0.1 LSB, with
the wake's codes unchanged.

The row stays open. Held to 0.1 mV at the pin for 6 ns, VREF would need a reference buffer or a
decoupling capacitor of several nF. What the hold's disturbance does to P - N is now 0.022 LSB at
P (0.044 LSB before), and P - N before c1 moved by -0.113 mV (0.13 LSB) in all, nearly all of it
the smaller pedestal on T1.

## Layout

Figures in this section come from `signoff extract signoff/core.toml ancad_core` (Magic,
capacitance only) of the drawn core, and from `signoff sim signoff/ancad.toml comp_offset
--corner tt` on that extracted netlist, unless a note says schematic.

**Ballast plates left open.** LVS found P and N without their ballast caps. The 16.2 um cap_cmim
PCell draws its TopMetal1 0.54 um inside the MIM, where the 10 um unit overhangs it by 0.04 um, so
the strap drawn from the MIM edge missed the plate. The strap now starts from the PCell's own
TopMetal1 box.

**A layout build failed when two ran at once.** The kit's cell library preprocesses some of its
PCell modules into files under fixed names in the temporary directory (`bondpad_code_pre.py`) and
deletes each after loading it. Each of the macro's three planted faults runs `make layout` on its
copy, the sign-off builds them together, and in one CI run the Catt fault's build read the file
after another build had deleted it (FileNotFoundError): the fault's build failed, and CI with it.
Three clones running `make layout` together failed once in 60 builds. `make layout` now gives
klayout a temporary directory of its own, and `.ci/run` gives each configuration one; 75 builds
three at a time then ran without a failure.

**Metal3 below its minimum area.** A gate net with one terminal (TP0_N) got a track as short as
its via. Every track is now at least 0.6 um long.

**Comparator decided 1 at every input of the ramp.** The first routed core gave the same
decision over the whole comp_offset ramp, and a hand run at +/-10 mV put the offset between -1 and
-0.4 mV. The comparator's nets ran on the row's long tracks with their jumpers at the far left,
so X and Y carried 22 and 30 fF of wiring plus 62 fF between them, and DP and DN 142 and 126 fF.
The comparator is now routed locally: its integration caps sit in the row beside the NMOS, the
right half is the mirror image of the left, the input pair is A B B A around the split tail, and
P and N, X and Y, DP and DN each run on a pair of tracks between VSS shields, with every line of a
pair drawn to the farther of its two tracks. X and Y now carry 22.5 and 22.4 fF, DP and DN 33.7 and
34.2 fF, P and N 99.7 and 99.8 fF.

**P loaded by the other channels' tops.** The source and drain lines of the select switches ran
5 um side by side up to the channel, so P carried 5.4 fF to each of T1 to T3, which the bench holds
at VREF, while N's matching coupling goes to N', which the closed twin shorts to N. Every device
now has its top under the channel, and the coupling fell to 2.9 fF each.

**DP and DN 0.4 fF apart.** With the jumpers of DP and DN at the NMOS cross pair, at the two ends
of the comparator, DN carried 0.4 fF more than DP and comp_offset read -0.21 mV at tt. In a hand
run of the comp_offset deck on the extracted netlist, 0.5 fF more on DP moved the offset by
+0.75 mV, so the outputs must match to a tenth of a femtofarad. Their jumpers now stand at the
PMOS cross pair in the comparator's middle, the two nets carry 34.2 fF each, and comp_offset reads
0.163 mV (0.184 LSB) at tt.

**X coupled to N' by 60 fF.** conv at tt on the extracted core read codes 7, 342, 681 and 1017 for
3, 341, 682 and 1020 (4 LSB). Extraction put 60 fF between X and N', in parallel with Catt (300 fF),
mostly where the two nets' collectors ran side by side down the LSB array and their tracks side by
side along the row. X now runs between VSS shields with its collector beside the VSS one, and the
LSB array's collectors stand on its left, so N' reaches the twins on a track about as long as
T0's. X to N' is now 7.4 fF, N' carries 207 fF of wiring against T0's 192 fF, and conv at tt
reads 3, 341, 683 and 1021 (1 LSB). The same change moved comp_offset at tt from 0.184 to
0.273 LSB.

**Every decision left P about 0.05 mV above N.** Before the X change above, comp_delay at ss_cold
on the extracted core decided in 4.42 and 4.12 ns, but after the first decision the overdrive read
+0.541 and -0.435 mV instead of 0.5, so the bench refused its figure. The first step read
-0.495 mV, so the shift built up with the decisions whatever their sign. In hand runs of that deck,
8.7 fF more from N to VSS (to match P's coupling to T1 to T3) and 0.15 fF more from CLKC to P (to
match N's) left the shift unchanged. With X shielded it is gone: the overdrives read -0.496,
+0.479 and -0.496 mV, and the decision takes 4.66 ns (2.97 ns on the schematic).

**A step error of 1.09 LSB at code 511 on the extracted core.** The 1.09 LSB runs were recorded
with commit 0f5ce2d on 2026-12-24. cap_weights on the extracted core at tt read
D1S at 33.6 LSB against 32 and the D half 0.5 LSB heavier than the U half, which put 1.09 LSB on
the step at code 511 (0.034 on the schematic). Every bottom couples to T0 through the array's
routing, and what matters is that coupling per unit. We took four steps, each checked with
`signoff extract signoff/core.toml ancad_core` and `signoff sim signoff/ancad.toml cap_weights`:

| change | coupling to T0 per unit (8-unit groups, 4-unit, single) | step at 511, tt |
|---|---|---|
| as drawn first | 1.9 to 2.1, 2.4 to 2.7, 2.5 to 10.3 fF | 1.09 LSB |
| T0's collector innermost, VSS beside it (D1S's collector ran beside T0's) | 1.9 to 2.1, 2.4 to 2.7, 2.4 to 3.1 fF | 1.09 LSB |
| T0 out of two point-symmetric units, so its Metal3 line passes U units in one row and D units in the other | 2.08, 2.74, 2.48 to 3.11 fF | 0.87 LSB |
| T0 out of the last units of the middle rows through a top-plate stub, so its line passes only the ring | 2.01, 2.40, 2.44 fF | 0.50 LSB |
| top straps 2 um wide instead of 10.08, and a stub halfway into the gap on every side with no strap | 1.52, 1.50, 1.53 to 1.54 fF (2-unit 1.48) | 0.075 LSB |

Its Metal3 line had run under the bottom plates of the units it passed, about 1 fF each. What was
left after that followed the straps rather than the rows. A full-width strap lies over the bottom
plate's margin of both units it joins and over the row's tracks in the gap, which added about
0.3 fF per strap, and a unit had two to four straps by its place (two at a corner, four inside).
With 2 um straps each adds about 0.1 fF, and the stubs give every unit four.

The row now reads 0.140 LSB, set by the LSB array's carries at codes 159 to 479 (XD16 against
XU8 to XU1), which read 0.142 LSB before the change. The stubs face the ring, so T0 takes 10 fF
more to VSS and g falls from 0.877 to 0.875. The LSB array then reads 0.37 % heavy instead of
0.13 %. The estimated top load of channels 1 to 3 went from 90 to 103 fF to follow, and
model_weights at tt reads g of 0.8744 to 0.8753 on all four channels. On a nominal die at tt the
model's DNL fell from 0.49 to 0.14 LSB, INL from 0.72 to 0.26 LSB and SNDR rose from 57.6 to
59.6 dB (signoff sim, model at tt, extracted core).

**Preamplifier outputs 0.26 fF apart.** The first core with a preamplifier (provisional sizes,
5 um output caps) read comp_offset -0.256 mV (0.289 LSB) at tt, against -0.007 mV with the core's
schematic. Up to the latch clock the preamplifier's gain was about 4 (OP - ON against P - N over
the ramp) and OP - ON read -1.36 mV at zero input, so the offset sat at the preamplifier's
outputs. ON carried 0.26 fF more than OP, mostly where the latch's outer input halves, ON's
gates, faced the cross pair's gates. In hand runs of the comp_offset deck on the extracted
netlist, averaging OP's and ON's couplings mirror-wise gave +0.012 mV, and averaging only their
capacitance to VSS and VDD gave -0.103 mV, as did averaging only the rest, so 0.1 fF on either
output was worth about 0.1 mV at the input. Taps now stand between the latch's cross pair and its
quad and at the quad's centre, and OP's and ON's jumpers sit at mirror positions in the quad's
gaps. ON then carried 0.13 fF more than OP, and comp_offset read -0.103 mV (0.116 LSB).

**CT reset halves with open gates.** Drawn as two 0.25 um halves, the CT reset failed DRC on
Gat.e (poly area) and Gat.b (poly space), and LVS left CT and the reset's clock on unmatched nets.
Under 0.3 um of width the kit's PCell ends its poly nearer the channel (0.155 um below it at
0.25 um and 0.105 um at 0.15 um, against 0.18 um from 0.3 um up), and our gate pad, which starts
0.17 um below, missed it. The pad now reaches the PCell's own poly, and the 0.25 um halves and the
second cell's 0.15 um delay devices pass DRC and LVS.

**Delay caps under TopMetal1's width.** The 2 um delay caps of the first committed cell failed
TM1.a. The PCell's TopMetal1 plate on a 2 um cap is 1.26 um wide, under the 1.64 um minimum, and
our exit strap joined it in a narrow neck. For a plate narrower than 1.64 um the strap now covers
the whole plate.

**Latch clock 9 ns late.** With the first committed cell, comp_delay at ss_cold read 13.9 ns on the
extracted core against 5.0 ns on the schematic. The clock group stood between the latch and the
comparator's PMOS, and the delay's two slow nodes took tracks beyond the shielded pairs, so they
carried 31.6 and 25.1 fF of wiring against their 6 fF caps. The clock group now ends the row,
outside the pairs' span, and its slow nodes take the nearest free tracks. On adjacent tracks the
two slow nodes still shared 6.8 fF, which the inverter between them doubles, so each now keeps an
empty track on either side, and comp_delay read 8.1 ns. With the second cell's single slow stage
LATE carries 7.0 fF of wiring on its 14 fF cap, and comp_delay reads 8.26 ns against 5.79 ns on
the schematic. The same extracted deck with LATE's and the latch clock's wiring removed reads
6.48 ns.

**DP and DN 0.24 fF apart on the latch clock.** With the clock group at the end of the row, the
latch clock's jumper stood at its last gate, among the PMOS resets. DP carried 0.80 fF of the latch
clock and DN 0.56 fF, and comp_offset read +0.168 mV (0.189 LSB) at tt. The jumper now stands at
the clock's driver, and DP and DN carry 0.537 and 0.533 fF of it. comp_offset then read -0.143 mV.
In a hand run with P's and N's couplings averaged it read +0.092 mV, so most of what was left came
from the array side, where P couples 8.7 fF to T1 to T3 and N 11.7 fF to N'. With the second
cell (the narrow tail switch whole at the quad's centre, the CT reset halves outside the taps)
it reads +0.012 mV (0.014 LSB).

**Core wider than the arrays.** With the preamplifier the row ran past the LSB array and the
ballast beyond it, and the core grew from 363.5 to 390.5 um wide. The ballast now hangs under the
gate channel on either side of the preamplifier, in the gaps where no gate line comes down, and
the core is 363.5 um wide again. P and N carry 88 fF of wiring each instead of 129 fF before the
preamplifier, because their tracks no longer run to the end of the row. The first position found
put the two ballast exits, which face each other, closer than TM1.b's 1.64 um, so the search now
starts 3 um from the centre.

## Controller and co-simulation

**The tester sweep misses tester_dnl (0.1 LSB) against its own reference.** The row holds the
sweep's DNL against a histogram of the same model die with 64 conversions a code. The die's
comparator noise (the sweep fits a decision curve 0.126 LSB wide) spreads each code edge of the
ramp over about 16 of its 64 steps, so the histogram's own DNL is off the die's exact DNL by
0.155 LSB at its worst code among 1022, which is about what binomial counting at the edges
predicts. A test engineer judges a sweep against the die instead, so the tester bench prints both
against the die's exact DNL, and the row tester_sweep_dnl holds the sweep within 0.1 LSB of it.
Three runs of `signoff sim signoff/ancad.toml tester` on 2026-12-25, the same die at tt with only
DECISIONS of `tb/logic/tester_bench.py` changed (1/32 LSB bracket):

| decisions a frame | sweep against the die | histogram against the die | dnl_diff_lsb | cycle ratio | CPU s |
|---|---|---|---|---|---|
| 8 | 0.151 LSB | 0.155 LSB | 0.201 LSB | 0.082 | 51 |
| 16 | 0.082 LSB | 0.155 LSB | 0.229 LSB | 0.128 | 61 |
| 20 | 0.076 LSB | 0.155 LSB | 0.159 LSB | 0.152 | 71 |

The bench takes 20 decisions a frame, which keeps the sweep within 0.1 LSB of the die with some
room, still costs less than a sixth of the histogram's clocks, and stays within the 23 decisions
that the rail allows a frame. tester_dnl stays open: a better sweep does not bring it closer to a
reference that is itself 0.155 LSB off, and its dnl_diff_lsb moves with the sweep's own errors
at the codes where the histogram is worst. The locked limits record three earlier attempts with
other figures (0.13 and 0.17 LSB against the die with 8 decisions), which the runs above do not
reproduce; the sign-off run of 2026-12-25 read the same 0.201 LSB as the first row.

**The preamplifier's noise pushed the bisection past tester_sweep_dnl.** With the preamplifier
comparator the sweep fitted a decision curve 0.159 LSB wide, and the bisection of 20 decisions a
frame landed 0.136 LSB from the die's exact DNL. A transition's level cannot be found better than
the noise over the square root of about 0.64 times the decisions near it, so a frame spent half an
LSB away from the level is nearly wasted, and the bisection spends most of its frames there. The
sweep now aims its frames instead. The first frame of transition k goes to T(k - 1) + 1 LSB, and
once a frame has seen both ones and zeros, the next one goes to the level that the shares of ones
point to through a Gaussian decision curve. Every frame takes the 23 decisions that the rail
allows, because the six clocks around the decisions are paid once a frame. The levels are still
the maximum-likelihood fit of the whole sweep.

With the frames that close to the level, the width of that fit came out at 0.09 to 0.10 LSB in a
Python stand-in (the die's exact levels, 0.159 LSB of Gaussian noise), because each transition's
own level takes up part of the spread. The first 32 transitions therefore alternate their frames
1/8 LSB either side of the aim, and the noise is the width that fits those frames best. The
levels lose little by it (0.0185 against 0.0181 LSB rms level error in the stand-in over six
seeds, 5 frames a transition). Runs of `signoff sim signoff/ancad.toml tester`
on 2026-12-25, the same model die of the extracted core at tt:

| sweep | sweep against the die | histogram against the die | dnl_diff_lsb | cycle ratio | CPU s |
|---|---|---|---|---|---|
| bisection, 20 decisions a frame (before) | 0.136 LSB | 0.201 LSB | 0.223 LSB | 0.152 | 72 |
| aimed, 6 frames of 23 decisions | 0.084 LSB | 0.201 LSB | 0.218 LSB | 0.169 | 69 |
| aimed, 5 frames of 23 decisions | 0.090 LSB | 0.201 LSB | 0.218 LSB | 0.141 | 67 |

The bench takes 5 frames a transition, which meets the row at fewer clocks than the bisection
did. The margin is thin, though. In the stand-in, over 22 noise seeds, the largest DNL error was
0.077 to 0.106 LSB with 5 frames (2 seeds above 0.1), 0.067 to 0.102 LSB with 6 frames (2 seeds
above 0.1) and 0.065 to 0.092 LSB with 7 frames (cycle ratio 0.197). The error falls only with
the square root of the decisions, so a sweep that must hold 0.1 LSB on every die needs 7 frames
or a lower comparator noise. The noise measured on 32 transitions reads 0.171 LSB on this die,
8 % above the 0.159 LSB of the full fit.

**Kit buffers held half of the macro's transistors.** Every control went to the analog cells
through a kit buffer (four devices), which made device evaluation in the full-macro transients
twice what the analog cells need. The controller now sends the controls complemented and each one
passes a kit inverter (two devices), so the macro has about 670 MOS instead of about 880.

**ngspice hung with a 114-bit output port.** The Icarus shim of d_cosim keeps each port in one
32-bit word, so the wrapper splits the outputs into four ports of at most 32 bits.

## Benches

**Every top-level bench ran twice.** In batch mode a deck with `.meas` cards and a `.control` block
that calls `run` simulates twice, the second time on a d_cosim that has already run. The transistor
decks use `.save` and `.meas` cards and no `.control` block.

**A conversion took 10 minutes at tt.** ngspice lowers trtol to 1 whenever XSPICE devices are
present, and the option `xtrtol=7` restores it. We tried it on conv with a 0.25 ns maximum step
and it decided wrongly: code 3 read 1 at tt, and at ss_cold all four codes were off, by 7 to
31 LSB. The same step without it kept the codes at ss_cold, so the configuration does not set
`xtrtol`, and ngspice keeps trtol at 1. The runs are in `doc/ci_time.md`.

**The terminal figure watched the wrong LSB bottoms.** The figure took the lowest voltage of U'1 and
the highest of D'1, but it is the D' bottoms, held at VSS, that X pulls below VSS at clock 12 fall,
and the U' bottoms, held at VREF, that it pushes above VREF. At ss_cold it read 1.0018 V above VREF
where about 1.45 V was expected. tb/terminals.inc now takes the lowest D' bottom against its
driver's gate at VREF, the highest U' bottom, and the four tops, in conv, conv_edges, wake and
wake_vgb.

**Safe-operating-area reports in the thousands.** With SWSOA set, the kit's PSP model reports
terminal voltages above 1.6 V for every Newton iterate, also rejected ones, at up to 145 V, so the
count said nothing about the circuit and filled the logs. conv and wake now measure the highest
voltage across the devices that see the largest swings instead: VGB and P against VSS, and the
LSB bottoms, which follow X's steps below VSS and above VREF until their drivers catch up.

**A 0.2 ns step held at tt and ss_cold only.** A 0.2 ns maximum step kept conv's codes and every
P - N before a decision within 0.005 LSB at tt and ss_cold, but at ff_hot_low it read 2, 340, 681
and 1019 where 0.1 ns read 4, 341, 682 and 1020. The full-macro benches take 0.15 ns, which
matched 0.1 ns within 0.008 LSB at ss_cold, ff_hot and ff_hot_low (`doc/ci_time.md`).

**Timestep too small at a clock edge.** conv stopped at 2.08 us at tt with every solver setting
tried, with trouble at the ideal VDDD source's branch current. The supplies now come through
0.5 Ohm of package and bond wire, and the run completes.

**First conversion 2 LSB high.** The first conversion of every bench read 1 to 2 LSB high whatever
the code, and later conversions were exact. d_cosim's outputs are 0 at the operating point, so the
LSB bottoms start at VREF and step to their idle levels after time 0, and X, held at VREF through
PREX with a time constant near 50 ns, was still 6 mV low 150 ns later. The benches now give the
held nodes 500 ns to settle before the first conversion or wake.

**The weights bench could not use an ac analysis.** With the precharge switches open, P, N, X and
N' have no DC path but leakage. The operating point left P at 0.60 V (0.78 V with the precharge
gates at VREF) after gmin and source stepping failed, and took 2.5 minutes. cap_weights now opens
the precharge in a transient and steps each bottom by 20 mV in turn, which keeps P and N within
5 mV of VREF. The first steps came 30 ns after the hold, while P - N still drifted, and U8 read
0.016 LSB lighter than D8 with nominal devices. They now start 130 ns after the hold, where the two
agree within 0.001 LSB and the step at the carries reads 0.034 LSB at tt instead of 0.048. With reltol=1e-5 and a 1 ns step the weights agree with reltol=1e-4 and a 0.1 ns
step within 1e-4 LSB, and a run takes 2 to 3 s.

**The offset search needs a tighter reltol.** With the configuration's reltol=1e-3 the offset of a
tt die read 0.5 LSB away from runs with reltol=1e-4 or a 0.05 ns step, which agree within 0.07
LSB. comp_cm sets reltol=1e-4 in its control block, and a run takes about 20 s of CPU. With that
alone one ss_cold die (sample 9) stopped with timestep too small at a decision, also with itl4=50.
abstol=1e-10 gets it through, and its offset stays within 0.15 LSB of runs with a 0.08 or 0.09 ns
step.
**review_vgb_step read a code step as a sampling error.** The figure compares P - N before the
last decision of the first conversion after EN with that of the next conversion of the same input.
With the 2 um straps the wake at tt read code 4 and its repeat code 3 (the input lies near that
transition once the comparator's offset is counted), so the two last decisions compared at
thresholds 5 and 3 and their P - N differed by 1.77 LSB, of which 2 LSB is the thresholds. The
measurement now refers each P - N to the threshold of its own last decision, (code with bit 0
cleared) + 1, and the same log reads 0.23 LSB. The row stays open.

## Model

Figures in this section come from `signoff sim signoff/ancad.toml model --corner C` (extracted
core), and CPU times from the bench's own count of its ngspice runs.

**Mismatch benches too slow for a model die.** comp_cm took 34 s of CPU at ss_cold on this machine
and cap_weights 7 s, against 20 s for everything of one die. The model's comparator deck searches
each level to 62.5 uV in 7, 5 and 5 decisions from 4, 1 and 1 mV (comp_cm: 11, 10 and 10 from 32,
16 and 16 mV), starts 20 ns earlier after the hold, and runs with abstol=1e-9, vntol=1e-5,
chgtol=1e-13 and a 0.25 ns step. On one ss_cold die the looser tolerances alone moved the three
switching points by under 5 uV, and the deck takes 11.6 s. The weights deck reads each slot at
two corners of the rails, drives the bottoms through resistors, and weighs channels 1 to 3 after
the same hold; at reltol=3e-5 and a 1 ns step it agrees with reltol=1e-5 and 0.5 ns within
0.006 LSB in 3.7 s. With comp_noise (1.7 s) and the sampling deck (0.3 s) the decks add up to
17.3 s when timed one by one, but a whole die at ss_cold read 21.7 to 24.2 s in the bench runs,
where other jobs shared the cores, so the 20 s target is not shown to hold.

**comp_cm against the model's comparator deck.** The two decks hold the same devices in the same
order, so a seed draws the same die. Five dies at ss_cold, switching points in mV:

| die | at VREF, model / comp_cm | change over N, model / comp_cm |
|---|---|---|
| 1 | 1.885 / 1.942 | 0.404 / 0.374 |
| 2 | -2.347 / -2.413 | 0.231 / 0.112 |
| 3 | -0.623 / -0.608 | 0.227 / 0.208 |
| 4 | 0.521 / 0.506 | 0.419 / 0.375 |
| 5 | 0.764 / 0.802 | 0.056 / 0.030 |

The change reads 0.83 LSB at 3 sigma on the model bench and 0.77 on comp_cm. The model takes an
LSB at P as g VREF / 1024 of the die (0.860 mV at ss_cold), where comp_cm took 0.886 mV. Most of the
spread is in the switching point at VREF + 30 mV: the same deck run at comp_cm's tolerances moved
it on die 1 by 0.12 mV, so neither bench reads the change closer than about 0.1 LSB.

**cap_weights against the model's weights deck.** Nominal devices, channel 0 and the LSB array:

| corner | carry step, model / cap_weights | LSB array scale, model / cap_weights |
|---|---|---|
| tt | 0.494 / 0.500 LSB | +0.116 / +0.134 % |
| ss_cold | 0.447 / 0.457 LSB | +0.107 / +0.125 % |

Channel 0's weights agree within 0.002 LSB. The LSB array reads 0.02 % lighter, which is 0.007 LSB
at the carries.

**comp_noise stopped on a mismatch die.** Its free comparator copy times the integration until DP
falls, and at zero input two of five ss_cold dies let DN fall instead, so the measure failed. The
deck now times whichever output falls first; the nominal figure is unchanged (0.0672 mV at ss_cold).

**Channels 1 to 3 missed the equal-capacitance condition.** Their arrays are the schematic
carray with the top loads of ancad_top, so P carried about 80 fF less with them than with the
drawn channel 0 (g 0.889 against 0.877 at tt). Cfix is sized for channel 0, so for channels 1 to 3
every LSB step on N was 1.3 % short, which gave 0.4 LSB of DNL at codes 32m - 1 of a nominal die.
Their estimated top load is now 90 fF beside the 10 fF of the select route, which is what channel
0's drawn array adds on T0, and the model's weights deck carries the same. All four channels now
read g of 0.8765 to 0.8773 at tt. On the model at tt (signoff sim, nominal die) INL went from 0.85
to 0.72 LSB, the gain error from -0.91 to +0.05 LSB and SNDR from 56.97 to 57.61 dB; over 30 dies
at 3 sigma INL went from 1.26 to 0.90 LSB and DNL stayed at 0.92 LSB, which is channel 0's step at
code 511 (mismatch_carry_step).

**The model's comparator search went the wrong way on four tt dies.** With abstol=1e-9,
vntol=1e-5 and chgtol=1e-13 the search deck ran a third faster, but on dies 6, 7, 22 and 30 of 30
at tt the SR latch flipped back as the comparator reset (Q fell 0.8 ns after the clock fell while
both latch inputs were high), so the bench's tester moved P the wrong way and the search found no
switching point. chgtol=1e-13 alone was enough to cause it. The deck runs at reltol=1e-4 and
abstol=1e-10 again, as comp_cm did, and all 30 dies find their switching points. It costs about
27 s a die at tt instead of 16, and the comparison with comp_cm above was taken with the looser
tolerances. reltol=1e-3 would take 11 s, but on three of twelve tt dies one decision of a search
went the other way against reltol=1e-4, so it is not used.

**Trapezoidal integration flipped decisions of the offset search.** On one ss_cold die
`method=trap` made the comparator deck 28 % cheaper with no decision changed, but on all 125 dies
of the four 30-die runs and the nominal dies (2026-12-25) 96 decisions of 32 dies went the other way,
moving switching points by up to 127 uV (0.14 LSB), and two dies left their last decision unread.
The last decisions of a search sit within tens of microvolts of the switching point, so any
change of the integration shows there; one die is no proof. The deck keeps gear at reltol=1e-4.
The same holds for the full-macro benches: trapezoidal integration, with or without a looser
chgtol, moved the first conversion at ss_cold (the one sampled after the idle refresh) by 0.05 to
0.10 LSB and turned its code 4 into 5. Both trials are in doc/ci_time.md.

**DNL and INL over 30 dies after the top straps.** `signoff sim signoff/ancad.toml model --corner C
--samples 30` on the extracted core with the 2 um straps and the 103 fF top loads, 2026-12-24, at 3
sigma:

| corner | dnl_lsb (0.8) | inl_lsb (1.0) | sndr_db (54) | offset_change_lsb, sigma |
|---|---|---|---|---|
| tt | 0.63 | 0.59 | 58.47 | 0.12 |
| ss_cold | 0.94 | 1.02 | 56.39 | 0.30 |
| ff_hot | 0.57 | 0.51 | 58.29 | 0.07 |
| ff_hot_low | 1.11 | 1.41 | 55.10 | 0.42 |

Before the straps DNL read 0.92 to 1.29 LSB at every corner. It is now met at both 1.2 V and 1.32 V
corners and missed at both 1.08 V ones, where the comparator's offset change over N's level has
three to six times its spread at tt; that change repeats at every carry between the arrays. This
is the third recorded attempt on both rows (the model as first built, the equal top loads of
channels 1 to 3, the top straps), so they stay open until the comparator's common-mode range is
reworked (mismatch_offset_cm).

**Major carry sigma over a new draw.** After the comparator got its preamplifier, cap_weights read
0.128 LSB for the sigma of code 511's DNL over the 30 fixed-seed dies (limit 0.12), against 0.1156
LSB before, with the arrays unchanged. The extracted core lists its capacitors among its
transistors, so new comparator devices give every array capacitor another mismatch draw under the
same seeds. Over 300 dies the same netlist reads 0.1186 LSB (`signoff sim signoff/ancad.toml
cap_weights --corner tt --samples 300`, 2026-12-25), so the channel array meets its target with no
margin, and the sigma of 30 dies varies by about 13 % from one draw to another. The row is on the
open list until the channel array gets more unit area.

**tester_dnl's records were read as file names.** The locked tester_dnl row lists its three attempts
in out_of_reach as one-line summaries, and `signoff run` stopped the spec check with "there is no
file 8 decisions a frame, ...", because it reads each entry as the path of a record file, which
must exist and differ from the others. The records now stand at exactly those paths at the top of
the repository (the first one's "1/32" makes a folder), each holding its attempt's summary and a
pointer to the reruns in these notes.

## Inputs beyond the range and aborts

**Conversion after an abort read 5 LSB high.** In abort at tt, EN fell 10 ns into clock 6 of a
conversion of code 3 and rose 200 ns later, and the next conversion read 8. EN came back while CLK
was high, so the first falling edge after EN, which arms the kick, came 31 ns before the sampling
rise. That is the case of the wake failure above. The wake bench raises EN only at a falling edge,
where the first fall follows the sampling rise, and the RTL tests raise it only while CLK is low.
Two diagnostic reruns of the deck at tt, with VREF and KICK measured, show the difference:

| EN back after | kick | VREF at the hold (1175 ns) against one clock earlier | code of 3 |
|---|---|---|---|
| 200 ns (CLK high) | 1144 ns | 0.85 mV low | 8 |
| 230 ns (CLK low) | 1207 ns | within 1 uV | 3 |

The code moves more than VREF's own dip, as in the wake failure, where Tk and N' recovered from
the kick at different rates (not measured here). The controller now arms the first kick at the
first fall after a rise that follows EN, and abort at tt reads code 3 again (0 LSB, sign-off run
of 2026-12-24, extracted core).

**Sampling NMOS at 1.66 V with an input below VSS.** In bad_input at tt, channel 0's sampling
NMOS has VGB (1.556 V) on its gate while VIN0 sits 100 mV below VSS, so its gate-source voltage
reaches 1.656 V, above the kit's 1.6 V (1.654 V at ff_hot). The codes are right at both corners
(0, 341, 1023 and 682). The range shift of the low input also lifts P to 1.554 V at tt and
1.593 V at ff_hot, 39 mV above VGB there. No fix is made yet: the README states the continuous
input range as VSS - 30 mV to VREF + 100 mV, and the gate-source figure is listed in
`signoff/pending` as bad_input_vgs. Rerun on 2026-12-25 (`signoff sim` of bad_input at tt and
ff_hot, extracted core, other blocks on the schematic): 1.657 V and 1.656 V, and P now peaks at
1.528 V at both, below VGB (1.556 to 1.557 V).
