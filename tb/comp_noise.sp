Ancad comparator: input-referred noise estimate, preamplifier and latch

* An estimate only: ngspice has no periodic noise analysis. Each stage is frozen in the state
* it integrates from, its input-referred density comes from .noise, and that is weighted with
* its integration window |sinc(pi f T)|^2, which for white noise is a bandwidth of 1/(2 T).
* The preamplifier integrates from CLKC 50 % until the latch regenerates, the latch from its own
* clock until DP or DN has fallen by one PMOS threshold, where the PMOS pair takes over. The
* latch's share is referred to the input through the preamplifier's gain when the latch starts.
* Noise below 10 kHz is left out. It moves the offset from one conversion to the next rather
* than within a decision.

.include ../cells/comparator.spice
.include ../cells/sr_latch.spice
.include ../cells/clock_gate.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vref vref_src 0 {vref}
rref vref_src vref 100
ven en_src 0 {vdd}
ren en_src en 100

* inputs at VREF, with the noise input in series on INP
* The select switch and array stay out: their kT/C is budgeted apart from the comparator.
vdiff inp vref dc 0 ac 1
rinn vref inn 0.1

* comparator for .noise, clock high
vclk clk_src 0 {vdd}
rclk clk_src clk 100
xcg clk en clkc vdd vss clock_gate
xcmp inp inn clkc dp dn vdd vss comparator
xsr dp dn q qb vdd vss sr_latch
* controller flip-flop input and wire
cq q 0 5f
cqb qb 0 5f

* frozen integration state
* At DC with the clock high, CT would fill and the latch would sit at its balance point, where
* neither stage has the gain it integrates with. Inductors hold CT, the preamplifier outputs,
* the latch's integration nodes and DP and DN at the levels that the free copy below passes
* through. They are 1 nH for the transient, which would not start with them large. For the
* preamplifier's .noise all are 1 GH, so only DC sees them. For the latch's .noise the holds on
* the preamplifier outputs stay at 1 nH and drive its inputs, and vhold_op carries the AC input.
vhold_ct hold_ct 0 0.5
vhold_op hold_op 0 dc {vdd-0.2} ac 0
vhold_on hold_on 0 {vdd-0.2}
vhold_out hold_out 0 {vdd}
vhold_drain hold_drain 0 {vdd-0.2}
lhold_ct hold_ct xcmp.ct 1n
lhold_op hold_op xcmp.op 1n
lhold_on hold_on xcmp.on 1n
lhold_dp hold_out dp 1n
lhold_dn hold_out dn 1n
lhold_x hold_drain xcmp.x 1n
lhold_y hold_drain xcmp.y 1n

* free copy for the windows, the states and the gain
* The gain comes from a second transient of the same copy with 1 mV on INP, so that its own
* mismatch cancels.
vclk_free clk_free_src 0 pulse(0 {vdd} 2n 1n 1n 20n 40n)
rclk_free clk_free_src clk_free 100
xcg_free clk_free en clkc_free vdd vss clock_gate
vstep inp_free vref 0
xcmp_free inp_free vref clkc_free dp_free dn_free vdd vss comparator
xsr_free dp_free dn_free q_free qb_free vdd vss sr_latch
cq_free q_free 0 5f
cqb_free qb_free 0 5f

* PMOS threshold probe, same size as the comparator's PMOS pair
* Threshold taken at a drain current of 100 nA x W/L.
xpth pth pth vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ipth pth 0 1.54u

.control
set num_threads=1

* windows at zero input
tran 10p 10n
let vddv = v(vdd)[0]
let vthp = v(vdd)[0] - v(pth)[0]
let half = vddv / 2
let vend = vddv - vthp
meas tran t_clkc when v(clkc_free)=$&half rise=1
meas tran t_latch when v(xcmp_free.clk_latch)=$&half rise=1
* whichever output falls first: with mismatch the free copy may decide either way at zero input
let first_down = (v(dp_free) + v(dn_free) - abs(v(dp_free) - v(dn_free))) / 2
meas tran t_end when first_down=$&vend fall=1
let t_pre = t_end - t_clkc
let t_int = t_end - t_latch

* preamplifier state: where CT fills at its mean rate over the window, so that the frozen
* current times the window is the charge that the pair really passes
meas tran ct_start find v(xcmp_free.ct) at=$&t_clkc
meas tran ct_end find v(xcmp_free.ct) at=$&t_end
let mean_slope = (ct_end - ct_start) / t_pre
let slope = deriv(v(xcmp_free.ct))
meas tran t_state when slope=$&mean_slope td=$&t_clkc fall=1
meas tran ct_state find v(xcmp_free.ct) at=$&t_state
let outputs = (v(xcmp_free.op) + v(xcmp_free.on)) / 2
meas tran out_state find outputs at=$&t_state
meas tran out_latch find outputs at=$&t_latch

let spread = v(xcmp_free.on) - v(xcmp_free.op)
meas tran spread_zero find spread at=$&t_latch

let t_pre_ns = t_pre * 1e9
let t_int_ns = t_int * 1e9
let vthp_mv = vthp * 1e3
set t_pre = $&t_pre
set t_int = $&t_int
set t_latch = $&t_latch
set spread_zero = $&spread_zero
set ct_state = $&ct_state
set out_state = $&out_state
set out_latch = $&out_latch
echo "vthp_mv = $&vthp_mv"
echo "t_pre_ns = $&t_pre_ns"
echo "t_int_ns = $&t_int_ns"

* preamplifier: density at INP, output across OP and ON
alter vhold_ct dc = $ct_state
alter vhold_op dc = $out_state
alter vhold_on dc = $out_state
alter lhold_ct = 1e9
alter lhold_op = 1e9
alter lhold_on = 1e9
alter lhold_dp = 1e9
alter lhold_dn = 1e9
alter lhold_x = 1e9
alter lhold_y = 1e9
noise v(xcmp.on, xcmp.op) vdiff dec 10 10k 100g
setplot noise1
let x = pi * frequency * $t_pre
let window = (sin(x) / x)^2
let sum_v2 = integ(inoise_spectrum^2 * window)
let vn_pre = sqrt(sum_v2[length(sum_v2) - 1])
let white_pre = inoise_spectrum[length(frequency) - 21]

* latch: density at its inputs, held at their level when it starts, output across X and Y
alter vhold_op dc = $out_latch
alter vhold_on dc = $out_latch
alter vhold_op acmag = 1
alter lhold_op = 1n
alter lhold_on = 1n
noise v(xcmp.x, xcmp.y) vhold_op dec 10 10k 100g
setplot noise3
let x = pi * frequency * $t_int
let window = (sin(x) / x)^2
let sum_v2 = integ(inoise_spectrum^2 * window)
let vn_latch = sqrt(sum_v2[length(sum_v2) - 1])

set vn_latch = $&vn_latch

* preamplifier gain when the latch starts, from the free copy with 1 mV on INP
* Last, because a second transient ahead of the noise runs renumbers their plots.
alter lhold_ct = 1n
alter lhold_op = 1n
alter lhold_on = 1n
alter lhold_dp = 1n
alter lhold_dn = 1n
alter lhold_x = 1n
alter lhold_y = 1n
alter vstep dc = 1m
tran 10p 8n
let spread = v(xcmp_free.on) - v(xcmp_free.op)
meas tran spread_step find spread at=$t_latch
let gain_pre = (spread_step - $spread_zero) / 1m
echo "gain_pre = $&gain_pre"

* both at the input
let vn_latch_in = $vn_latch / gain_pre
let vn = sqrt(noise1.vn_pre^2 + vn_latch_in^2)
let white_nv = noise1.white_pre * 1e9
let vn_pre_mv = noise1.vn_pre * 1e3
let vn_latch_mv = vn_latch_in * 1e3
let vn_mv = vn * 1e3
echo "white_nv = $&white_nv"
echo "vn_pre_mv = $&vn_pre_mv"
echo "vn_latch_mv = $&vn_latch_mv"
echo "vn_mv = $&vn_mv"
.endc
.end
