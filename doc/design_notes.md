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

**LSB bottoms 0.54 V below VSS.** At clock 12 fall the D' bottoms return to VSS and X drops by up to
0.48 V, and an LSB bottom already at VSS follows it down to the junction clamp before its driver
catches up. With the driver's gate at VDD that put 1.74 V from gate to drain at tt. The LSB
drivers now have an input stage from VREF, so their output gates swing 0..VREF and the worst case
stays near 1.55 V.

## Layout

Figures in this section come from `signoff extract signoff/core.toml ancad_core` (Magic,
capacitance only) of the drawn core, and from `signoff sim signoff/ancad.toml comp_offset
--corner tt` on that extracted netlist, unless a note says schematic.

**Ballast plates left open.** LVS found P and N without their ballast caps. The 16.2 um cap_cmim
PCell draws its TopMetal1 0.54 um inside the MIM, where the 10 um unit overhangs it by 0.04 um, so
the strap drawn from the MIM edge missed the plate. The strap now starts from the PCell's own
TopMetal1 box.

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

## Controller and co-simulation

**ngspice hung with a 114-bit output port.** The Icarus shim of d_cosim keeps each port in one
32-bit word, so the wrapper splits the outputs into four ports of at most 32 bits.

## Benches

**Every top-level bench ran twice.** In batch mode a deck with `.meas` cards and a `.control` block
that calls `run` simulates twice, the second time on a d_cosim that has already run. The transistor
decks use `.save` and `.meas` cards and no `.control` block.

**A conversion took 10 minutes at tt.** ngspice lowers trtol to 1 whenever XSPICE devices are
present, which multiplied the time points. The configuration sets `xtrtol=7`.

**Safe-operating-area reports in the thousands.** With SWSOA set, the kit's PSP model reports
terminal voltages above 1.6 V for every Newton iterate, also rejected ones, at up to 145 V, so the
count said nothing about the circuit and filled the logs. conv and wake now measure the highest
voltage across the devices that see the largest swings instead: VGB and P against VSS, and the
LSB bottoms, which follow X's steps below VSS and above VREF until their drivers catch up.

**Timestep too small at a clock edge.** conv stopped at 2.08 us at tt with every solver setting
tried, with trouble at the ideal VDDD source's branch current. The supplies now come through
0.5 Ohm of package and bond wire, and the run completes.

**First conversion 2 LSB high.** The first conversion of every bench read 1 to 2 LSB high whatever
the code, and later conversions were exact. d_cosim's outputs are 0 at the operating point, so the
LSB bottoms start at VREF and step to their idle levels after time 0, and X, held at VREF through
PREX with a time constant near 50 ns, was still 6 mV low 150 ns later. The benches now give the
held nodes 500 ns to settle before the first conversion or wake.
