Ancad comparator: input-referred noise estimate

* An estimate only: ngspice has no periodic noise analysis. The input-referred density comes
* from .noise with the comparator frozen in its integration state, and is weighted with the
* integration window |sinc(pi f T_int)|^2, which for white noise is a bandwidth of 1/(2 T_int).
* T_int comes from a transient of a second, free copy at zero input: CLKC 50 % to DP or DN having
* fallen by one PMOS threshold, where the PMOS pair takes over and regeneration starts.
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

* integration state
* The balance point of the latch has the input pair in triode and says nothing about the
* decision, so we hold DP and DN at VDD and the pair's drains a little below it, where they
* sit while the pair integrates. The holds are open above DC: the inductors are set to 1 nH
* for the transient, which would not start with them large, and to 1 GH for .noise.
vhold_out hold_out 0 {vdd}
vhold_drain hold_drain 0 {vdd-0.2}
lhold_dp hold_out dp 1n
lhold_dn hold_out dn 1n
lhold_x hold_drain xcmp.x 1n
lhold_y hold_drain xcmp.y 1n

* free copy for T_int
vclk_free clk_free_src 0 pulse(0 {vdd} 2n 1n 1n 20n 40n)
rclk_free clk_free_src clk_free 100
xcg_free clk_free en clkc_free vdd vss clock_gate
xcmp_free vref vref clkc_free dp_free dn_free vdd vss comparator
xsr_free dp_free dn_free q_free qb_free vdd vss sr_latch
* controller flip-flop input and wire
cq_free q_free 0 5f
cqb_free qb_free 0 5f

* PMOS threshold probe, same size as the comparator's PMOS pair
* Threshold taken at a drain current of 100 nA x W/L.
xpth pth pth vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
ipth pth 0 1.54u

.control
set num_threads=1

* T_int at zero input
tran 5p 8n
let vddv = v(vdd)[0]
let vthp = v(vdd)[0] - v(pth)[0]
let half = vddv / 2
let vend = vddv - vthp
meas tran t_clkc when v(clkc_free)=$&half rise=1
* whichever output falls first: with mismatch the free copy may decide either way at zero input
let first_down = (v(dp_free) + v(dn_free) - abs(v(dp_free) - v(dn_free))) / 2
meas tran t_end when first_down=$&vend fall=1
let t_int = t_end - t_clkc
let t_int_ns = t_int * 1e9
let vthp_mv = vthp * 1e3
set t_int = $&t_int
echo "vthp_mv = $&vthp_mv"
echo "t_int_ns = $&t_int_ns"

* input-referred density in the integration state
alter lhold_dp = 1e9
alter lhold_dn = 1e9
alter lhold_x = 1e9
alter lhold_y = 1e9
noise v(xcmp.x, xcmp.y) vdiff dec 20 10k 100g
setplot noise1
let x = pi * frequency * $t_int
let window = (sin(x) / x)^2
let sum_v2 = integ(inoise_spectrum^2 * window)
let vn = sqrt(sum_v2[length(sum_v2) - 1])
* density at 1 GHz, where it is white
let white = inoise_spectrum[length(frequency) - 41]
let white_nv = white * 1e9
let vn_mv = vn * 1e3
echo "white_nv = $&white_nv"
echo "vn_mv = $&vn_mv"
.endc
.end
