Ancad comp_offset: systematic comparator offset with both arrays on the comparator
.include ../cells/ancad_core.spice

* clock n rises at 50 ns + n * 62.5 ns; hold at 100 ns, select at 130 ns
.param tclk=62.5n
.param t0=50n
.param vgb=1.55
* decisions in clocks 3 .. 3 + steps, with the bottoms ramping from -bottom_span/2 to
* +bottom_span/2 over them (P - N about 0.8 mV)
.param steps=20
.param bottom_span=0.9m
.param cal_step=10m
.param ramp_start={t0+2.5*tclk}
.param ramp_end={t0+(3+steps)*tclk}

Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vgb vgb_source 0 {vgb}
Rgb vgb_source vgb 100

* channel 0 bottoms, all moving together
* They stay put through hold and select, jump to the start of the ramp after clock 2 and then
* ramp slowly, so every decision sees a settled P - N. No trim is needed because the P - N that
* each decision sees is measured. Between select and the ramp every bottom steps up by cal_step,
* from 166 to 206 ns, which gives g (P - N per volt on the bottoms) at this corner.
Vramp ramp 0 pwl(0 0 {ramp_start} 0 {ramp_start+1n} {-0.5-0.5/steps} {ramp_end} 0.5)
Vcal cal 0 pwl(0 0 166n 0 167n 1 {ramp_start} 1 {ramp_start+1n} 0)
Bup up_source 0 V = {vref} + v(ramp)*{bottom_span} + v(cal)*{cal_step}
Bdown down_source 0 V = v(ramp)*{bottom_span} + v(cal)*{cal_step}
xbs0 b0 vin 0 0 0 vgb up_source vgb down_source bottom_switch scale=8
xbs1 b1 vin 0 0 0 vgb up_source vgb down_source bottom_switch scale=4
xbs2 b2 vin 0 0 0 vgb up_source vgb down_source bottom_switch scale=2
xbs3 b3 vin 0 0 0 vgb up_source vgb down_source bottom_switch scale=1
xbs4 b4 vin 0 0 0 vgb up_source vgb down_source bottom_switch scale=1
xbs5 b5 vin vdd vdd 0 vgb up_source vgb down_source bottom_switch scale=8
xbs6 b6 vin vdd vdd 0 vgb up_source vgb down_source bottom_switch scale=4
xbs7 b7 vin vdd vdd 0 vgb up_source vgb down_source bottom_switch scale=2
xbs8 b8 vin vdd vdd 0 vgb up_source vgb down_source bottom_switch scale=1
xbs9 b9 vin vdd vdd 0 vgb up_source vgb down_source bottom_switch scale=1

* LSB bottoms at rest
Rx0 vref xb0 250
Rx1 vref xb1 500
Rx2 vref xb2 1k
Rx3 vref xb3 2k
Rx4 vref xb4 4k
Rx5 0 xb5 250
Rx6 0 xb6 500
Rx7 0 xb7 1k
Rx8 0 xb8 2k
Rx9 0 xb9 4k

* other channels, tops held at VREF
xarr1 t1 vin vin vin vin vin vin vin vin vin vin carray
xarr2 t2 vin vin vin vin vin vin vin vin vin vin carray
xarr3 t3 vin vin vin vin vin vin vin vin vin vin carray
xtp1 t1 vref tp_on vgb top_switch
xtp2 t2 vref tp_on vgb top_switch
xtp3 t3 vref tp_on vgb top_switch
Vtpon tp_on 0 0
Vin vin_source 0 {vref/2}
Rin vin_source vin 1k

* hold at 100 ns, SEL0 and its twin at 130 ns
Vhold hold_source 0 pwl(0 0 100n 0 101n {vgb})
Vsel sel_source 0 pwl(0 0 130n 0 131n {vgb})
Vseln seln_source 0 pwl(0 {vgb} 130n {vgb} 131n 0)
Rhold hold_source hold 100
Rsel sel_source sel0 100
Rseln seln_source sel0_n 100
Vsoff sel_off 0 0
Vsoffn sel_off_n 0 {vgb}

* comparator clock, gated from clock 3 on
Vclk clk_source 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_source clk 100
Ven en_source 0 pwl(0 0 {t0+2.5*tclk} 0 {t0+2.5*tclk+1n} {vdd})
Ren en_source en 100

xcore b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 t1 t2 t3 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ clkc dp dn hold hold sel0 sel_off sel_off sel_off sel0_n sel_off_n sel_off_n sel_off_n
+ vref vgb vdd 0 ancad_core
xclock clk en clkc vdd 0 clock_gate
xlatch dp dn q qb vdd 0 sr_latch

.tran 0.05n {ramp_end+tclk}

.control
set num_threads=1
save v(q) v(vdd) v(vref) v(xcore.p) v(xcore.n) v(up_source)
run
let pn = v(xcore.p) - v(xcore.n)
meas tran pn_base find pn at=165n
meas tran pn_cal find pn at=205n
meas tran bottom_base find v(up_source) at=165n
meas tran bottom_cal find v(up_source) at=205n
meas tran vref_level find v(vref) at=165n
let level = v(q) / v(vdd)
linearize pn level

* P - N 1 ns before each decision, and Q 1 ns before the next one
let tstep = time[1] - time[0]
let count = floor((time[length(time) - 1] - 50n) / 62.5n + 0.5) - 3
let pn_seen = vector(count)
let decision = vector(count)
let k = 0
while k < count
  let at = 50n + (3 + k) * 62.5n - 1n
  let index = floor(at / tstep + 0.5)
  let pn_seen[k] = pn[index]
  let index = floor((at + 62.5n) / tstep + 0.5)
  let decision[k] = floor(level[index] + 0.5)
  let k = k + 1
end
print pn_seen decision

.endc
.end
