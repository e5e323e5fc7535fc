# Ancad

Ancad is a four-channel, 10-bit, 1 MS/s single-ended SAR ADC hard macro on IHP SG13G2 for a
microcontroller. Each channel samples its input on the bottom plates of its own 5-bit split
capacitor array, which then serves as the MSB DAC. One StrongARM comparator and one 5-bit split LSB
array behind a unit attenuation capacitor serve all four channels. At the hold the sampled input is
shifted by VREF/2, so the first decision costs no switching and the comparator works near VREF. The
technique comes from "A Single-Ended ADC with Split Dual-Capacitive-Array for Multi-Channel
Systems" (Cho et al.), sections II and III. The circuits are hand-written SPICE on the kit's
sg13_lv MOS and cap_cmim, the controller is SystemVerilog, and it runs inside ngspice through
d_cosim and Icarus Verilog.

Every block is transistors and the whole macro converts with its controller acting. The core
(channel 0's array, the select switches, the LSB array and the comparator) is drawn by script,
extracted and simulated as extracted in every bench that includes it, and the other blocks are
simulated from their schematics with estimated wire loads. Mismatch, inputs beyond the range and
the crossings of the specification's ranges have their benches. The model, the forced-code test
mode and the controller's flow are still to come.

## Block diagram

```
 VIN0 -[STG x10]- bottoms of array 0 (U: 8 4 2 1 1, D: 8 4 2 1 1, unit C0) <- bottom drivers 0
                               |T0 -[TP0]- VREF
 VIN1..3 likewise        [SEL0..SEL3]
                               |
         VREF -[PREP]- P -----(+) StrongARM -> SR latch -> sar_ctrl (SystemVerilog, d_cosim)
         VREF -[PREN]- N -----(-)     ^ CLKC                 |  DOUT, DONE
                               |      clock gate              v
                   [SEL twins x4]                     kit inverters -> drivers, level shifters
                               |N' -[TPN]- VREF
      Cfix 30 C0 on N' through driver twins, Catt 2 C0 from N' to X, X -[PREX]- VREF
      X: LSB halves U' and D' (16 8 4 2 1) <- LSB drivers from VREF
 gboost: VGB rests at VREF and is kicked to 1.55 V; every switch on T, P, N, N' or X
 has its PMOS off-gate and n-well at VGB, and the STG NMOS gates swing to VGB.
```

## Results

The figures below come from the sign-off run that `.ci/run` makes on a clean clone
(`signoff run signoff/ancad.toml -j 8` and `signoff run signoff/core.toml`, 2026-12-24), with
nominal devices unless a row names dies. Every bench that includes the core simulates its
extracted netlist (Magic, capacitance only); everything else is schematic with estimated wire
loads. Corners: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C), ff_hot (ff, 1.32 V, 85 C),
ff_hot_low (ff, 1.08 V, 85 C), VREF 1.0 V through 100 Ohm. The verdict is SIGNOFF OPEN for the
macro, with every open row in `signoff/pending`, and SIGNOFF PASS for the core.

| row | bench | limit | result | corners run |
|---|---|---|---|---|
| codes_typ | conv, codes 3, 341, 682, 1020 in turn, the first right after an idle refresh | at most 2 LSB | 1 LSB (1020 reads 1021) | tt |
| codes | conv | at most 3 LSB | 1 LSB at every corner | all four |
| wake_codes | wake, codes 3 and 1020, EN rising while CLK is low and while it is high | at most 3 LSB | 0 LSB at ss_cold, 1 at the others | all four |
| wake_start | wake | sampling on the first rise after EN | 1 | all four |
| comp_delay | comp_delay, 0.5 mV on the core | at most 15 ns | 4.66 ns | ss_cold |
| comp_noise | comp_noise, a .noise estimate of the comparator | at most 0.5 mV rms | 0.07 to 0.15 mV (worst ff_hot) | all four |
| power | power, VDD and VREF pins at 1 MS/s | at most 30 uW (stretch 20) | 21.5 uW (VDD 6.7, VREF 14.8); the stretch row is missed | tt |
| powerdown_current | powerdown, VDD, VDDD and VREF with EN low | at most 1000 nA | 12.8 nA at tt, 620 nA at ff_hot (VDDD 354 nA of it) | all four |
| idle_power | powerdown, EN high, no conversion | at most 15 uW | 8.0 to 9.3 uW (ss_cold) | all four |
| dnl, inl, sndr, model_agree | model, agree | | not built yet | |
| logic, tester, flow rows | logic, tester, flow | | not built yet | |

VDDD, which feeds the controller's output inverters, takes 0.46 uW at 1 MS/s and tt; the
controller's own logic runs in Icarus and is not counted. The kick takes about 8 pJ from VREF a
conversion, most of what the power row grew by since the first cut (15.0 uW).

The design review's own rows, in the same run:

| row | limit | result |
|---|---|---|
| review_stg_ron_flat, STG on-resistance spread of a channel | at most 110 Ohm | 95 Ohm at ss_cold, 45 at tt |
| review_comp_offset, systematic offset on the core | at most 0.3 LSB | 0.14 LSB at tt |
| review_vgb_step, residue left by the wake kick that follows the hold | at most 0.1 LSB | 0.16 at tt (open) |
| review_vref_hold, VREF at the hold against 30 ns earlier | at most 0.1 mV | 0.0008 mV at tt |
| review_wake_vgb_start, wake with VGB at 0 and 0.9 V as EN rises | at most 3 LSB | 0 at tt and ss_cold, 1 at ff_hot_low |
| review_vgb_max, review_vgb_min | 1.53 to 1.57 V | 1.540 to 1.561 V |
| review_vgb_droop, over the longest gap between kicks (29 clocks) | at most 15 mV | 14.0 mV at ff_hot |
| review_vgb_margin, lowest VGB over the peaks of P and X | at least 0 V | 0.055 V at ff_hot |
| review_terminals_conv, _wake, _edges | at most 1.6 V | 1.560 V at ss_cold |
| review_neighbour_edges, channel 0 at code 1020 with 1 V steps on the others | at most 3 LSB | 0 at every corner |

Mismatch, inputs beyond the range and aborts, in the same run (comp_cm and cap_weights include the
extracted core; 30 fixed seeds where a row has dies):

| row | limit | result |
|---|---|---|
| mismatch_offset_cm, comparator offset change over N at VREF and +/-30 mV, 3 sigma | at most 0.25 LSB | 1.23 at ss_cold, 0.34 at ff_hot (open; one die at ff_hot stops with a timestep error) |
| mismatch_offset, offset at VREF | reported | about 2.7 LSB sigma at both corners |
| mismatch_carry_step, step error at codes 32m - 1, nominal devices | at most 0.16 LSB | 0.46 to 0.55 (open; 0.034 on the schematic) |
| mismatch_array_dnl, DNL from the weights at 3 sigma | at most 0.53 LSB | 0.90 at tt (open) |
| mismatch_major_carry, DNL of code 511, sigma | at most 0.12 LSB | 0.115 at tt |
| bad_input_low, bad_input_high, VIN0 at VSS - 100 mV and VIN3 at VREF + 100 mV | exactly 0 and 1023 | 0 and 1023 at tt and ff_hot |
| bad_input_neighbours, channels 1 and 2 right after them | at most 1 LSB | 0 |
| abort_codes, abort_terminals, EN low from clock 6 for 200 ns | 3 LSB, 1.6 V | 0 LSB, 1.559 V at tt |

The planted faults are caught: the comparator's tail typed ten times too long (in the schematic
and the drawn core) takes comp_delay over 15 ns at ss_cold, and a comparator drawn without its
substrate ties fails the core's DRC on the latch-up rule. Each block's shortest bench was also run
at the crossings of the ranges (`make crossings`, `doc/crossings.md`).

## Conversion

A conversion takes 16 clocks of the 16 MHz CLK. The comparator gives 1 when P > N, which means
the input lies below the threshold, so the bit is 0. Thresholds sit at k VREF/1024, and the
centre of code k is (k + 0.5) VREF/1024.

| clock | event |
|---|---|
| idle | STG closed on every channel, TPk holds Tk at VREF, P, N, N' and X held at VREF, U' bottoms at VREF and D' at VSS |
| 0 rise | hold: TPk, PREP, PREN, TPN and PREX open together (the sampling instant) |
| 0 fall | the STG of all four channels open; SELk and its twin close |
| 1 rise | range shift: U bottoms to VREF, D bottoms to VSS |
| 2 to 11 | decisions c1 to c10 while CLK is high; after c1 to c9 one capacitor moves at the fall |
| 12 rise | DONE and DOUT; SELk and its twin open |
| 12 fall | drivers release, precharge switches close, LSB bottoms return |
| 13 rise | STG close (acquisition of 187 ns until the next hold); VGB refresh |
| 13 fall | VGB kick |

While EN is high the gate-boost rail is refreshed at every rise that brings the controller's phase
counter to 13 and kicked at the following fall, idle or converting, and a conversion start takes
priority over an idle refresh. The kick draws about 8 pC from VREF, and held nodes that are still
recovering from that dip at a sampling edge cost several LSB, so no kick comes in the half clock
before a sampling rise. Two cases need care:

- After EN rises the first kick waits for a rise and then a fall, so it always follows the first
  sampling edge, whichever half of the clock EN rose in.
- An idle refresh whose falling edge finds SOC high stays on until the conversion's clock 0 fall,
  and the kick follows there.

Both kinds of conversion sample with VGB held at VREF and are kicked while P, N and the tops
float, before the range shift. EN low is power-down: the controller returns every switch to idle,
KICK goes low and the refresh switch holds VGB at VREF. Inside the gate-boost cell the kick waits
for the refresh switch to open.

## Pins

| pin | direction | function |
|---|---|---|
| VIN0..VIN3 | in | channel inputs, converted from 0 to VREF; see below for levels outside that range |
| VREF | in | 1.0 V reference; supplies the bottom-plate drivers and the kick |
| VDD, VSS | supply | 1.08 to 1.32 V analog supply |
| VDDD | supply | controller and its output inverters |
| CLK | in | 16 MHz, 16 clocks per conversion |
| EN | in | low is power-down; the first rise after EN rises samples when SOC is high |
| SOC, CH[1:0] | in | a conversion of channel CH starts at the first CLK rise with EN and SOC high while idle |
| DOUT[9:0], DONE | out | the code, valid from DONE |

SOC, CH and EN are synchronous to CLK: they change after a rising edge and are settled by the
following falling edge, where the controller looks at SOC to decide on an idle kick.

Each input converts from 0 to VREF. Levels from VSS - 100 mV to VREF + 100 mV, through at least
1 kOhm, clip to code 0 or 1023 and leave the other channels' codes alone (bad_input in Results). Below
VSS - 30 mV, however, the sampling NMOS of that channel has more than the kit's 1.6 V from gate to
source while the rail is kicked (1.66 V at VSS - 100 mV), so the macro tolerates such an
undershoot only as a fault condition, and the continuous range is VSS - 30 mV to VREF + 100 mV.

## Power-down and idle

With EN low the controller holds every switch idle, the comparator's clock is gated off and the
refresh switch holds VGB at VREF, so only leakage flows, even with CLK running. With EN high and
no conversion the rail is still refreshed and kicked every 16 clocks, so that the next start
samples at once, and the kick's charge from VREF is nearly all of that power. A conversion after
EN rises samples on the first clock, so an integrator that waits more than a few conversions
should drop EN rather than idle.

The limits suit a battery-powered microcontroller. Powered down, the macro may take at most 1 uA
from VDD, VDDD and VREF together at every corner, a small share of a sleep budget of a few uA at
85 C. Idle may cost at most 15 uW, half of the conversion power limit.

## Layout

The core (channel 0's array, the select switches and their twins, the precharge switches, the LSB
array with Catt and Cfix, the Cfix driver twins and the comparator with its ballast) is drawn by
`layout/core.py` from the kit's PCells, and `make layout` writes `build/layout/ancad_core.gds`.
Channels 1 to 3, the drivers, the gate boost and the controller are not drawn yet and keep their
estimated wire loads in `ancad_top`.

![Ancad core](doc/core_layout.png)

The two capacitor arrays sit at the top, each inside a ring of dummy units whose plates are
shorted and tied to VSS. Channel 0's 32 units (4 x 8) are placed in point-symmetric pairs, the
single units of U and D at the centre. The LSB array holds U' and D' on X (8 x 8, with the two Catt
units at the edge facing Cfix) and Cfix's two halves and trim on N' (8 x 4). Top plates are joined
by TopMetal1 straps, and each bottom reaches its own Metal3 track under the row and a Metal4
collector beside the array (channel 0's on its right, the LSB array's on its left), where B0 to B9
and XB0 to XB9 are labelled. X runs between VSS shields, because its coupling to N' adds to Catt.

Below the arrays every transistor stands in one row with its top under a Metal3 channel for
sources, drains, taps and caps, and a second channel under the row takes the gates. The select
switches stand beside their twins, TP0 beside TPN and PREP beside PREN. The comparator's right half
mirrors its left, with the input pair as A B B A around the split tail and the integration caps at
either end. P and N, the comparator's integration nodes, and DP and DN each run on a pair of
tracks between VSS shields, and the P and N ballast hang under the gate channel.

| figure | value | from |
|---|---|---|
| core area | 74,927 um2 (363.2 x 206.3 um) | ancad_core.area_um2, `signoff run signoff/core.toml` in `.ci/run`, 2026-12-24 |
| wiring capacitance | 2,826 fF | ancad_core.wiring_fF, same run |
| comp_offset at tt | 0.143 LSB (0.127 mV, limit 0.3 LSB) | extracted core, same run |

Every bench of the macro that includes the core ran on the extracted core in the same sign-off (see
Results). T0 leaves the channel array from the last units of its middle rows, with its collector
beside VSS, because the line had coupled to the bottoms it passed and made code 511 1.1 LSB narrow;
what is left (0.5 LSB) is listed in `signoff/pending`.

`signoff/core.toml` runs DRC (the kit's KLayout deck, with the latch-up and wide-metal rules), LVS
and the extraction on the core, and its comp_offset row on the extracted netlist. In
`signoff/ancad.toml` the core carries its layout, so every bench that includes `ancad_core`
simulates the extracted netlist. Build the picture with
`KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/plot_core.py`.

## Tools and set-up

The project needs ngspice 45 with the kit's OSDI models, Icarus Verilog 13, Python 3 with pytest,
the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command installed on the
project's machines. `signoff run signoff/ancad.toml` judges every row of the specification; only
its last line SIGNOFF PASS means signed off. The macro ends in SIGNOFF OPEN, with every unmet
row, and every row, cell and fault not built yet, listed in `signoff/pending`; the core's own
configuration, `signoff/core.toml`, ends in SIGNOFF PASS. `make layout` builds the core's GDS,
which both configurations read, and needs KLayout with the kit's PCells.

| command | what it does |
|---|---|
| `make` | builds the controller for d_cosim and converts the four channels at tt, printing the codes |
| `make test` | the project's tests (measurements, RTL, generated files); CI runs it |
| `make signoff` | the whole sign-off run |
| `make netlists` | types out the regular netlists and decks again from their scripts |
| `make layout` | draws the core into `build/layout/ancad_core.gds` |
| `make crossings` | runs the block benches once at the crossings of the ranges, outside CI, and rewrites the Crossings page |

`.ci/run` builds everything from source, runs the sign-off on every configuration in `signoff/`,
prints `signoff/pending` and then runs `make test`.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one SPICE subcircuit a file; `netlists.py` types out carray, lsb_array and ancad_top |
| tb/ | ngspice benches; `ctrl.inc`, `stg.sp` and `gboost.sp` are typed out by their scripts |
| rtl/ | the controller `sar_ctrl.sv` and its d_cosim wrapper |
| layout/ | `core.py`, which draws the core, and `plot_core.py`, which makes its picture |
| ancad/ | Python: the benches' figures from their logs |
| signoff/ | the macro's configuration, the core's, the locked limits and the open list |
| tests/ | pytest tests, their cases, the RTL testbench and the planted faults |
| doc/ | design notes, the review table, CI timing, the crossings, the core's picture |
