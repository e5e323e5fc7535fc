Ancad comp_delay: decisions at +0.5 and -0.5 mV with both arrays on the comparator
.include ../cells/ancad_core.spice

* clock n rises at 50 ns + n * 62.5 ns; hold at 100 ns, select at 130 ns
.param tclk=62.5n
.param t0=50n
.param vgb=1.55
* 0.5 mV at P is 0.5 mV / g on every bottom. The first run measures g (P - N per volt on the
* bottoms) with a 10 mV step of every bottom before the clock starts, and the second run steps
* by overdrive / g.
.param overdrive=0.5m
.param gshare=1
.param bottom_step={overdrive/gshare}
.param cal_step=10m

Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100
* VGB from the bench, kicked level
Vgb vgb_source 0 {vgb}
Rgb vgb_source vgb 100

* channel 0 bottoms, U at VREF and D at VSS as after the range shift, all moving together:
* - step for clock 3, + step for clock 4, - step for clock 5. bottom_trim cancels the offset that
* hold and select leave on P - N, so the comparator sees the overdrive itself.
.param bottom_trim=0
Vstep step 0 pwl(0 0 {t0+2.5*tclk} 0 {t0+2.5*tclk+1n} -1 {t0+3.5*tclk} -1 {t0+3.5*tclk+1n} 1
+ {t0+4.5*tclk} 1 {t0+4.5*tclk+1n} -1)
* charge-share step: every bottom up by cal_step from 171 ns, read at 204 ns
Vcal cal 0 pwl(0 0 171n 0 172n 1)
Bup up_source 0 V = {vref+bottom_trim} + v(step)*{bottom_step} + v(cal)*{cal_step}
Bdown down_source 0 V = {bottom_trim} + v(step)*{bottom_step} + v(cal)*{cal_step}
* channel 0 drivers, U bottoms up and D bottoms down, with the steps on their rails
* Real drivers rather than resistors, because the core's Cfix drivers are their twins and the two
* must track over corners.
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

* LSB bottoms at rest, U' at VREF and D' at VSS, through driver resistance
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

* the other channels' arrays, tops held at VREF by their own top switches, bottoms tracking
xarr1 t1 vin vin vin vin vin vin vin vin vin vin carray
xarr2 t2 vin vin vin vin vin vin vin vin vin vin carray
xarr3 t3 vin vin vin vin vin vin vin vin vin vin carray
xtp1 t1 vref tp_on vgb top_switch
xtp2 t2 vref tp_on vgb top_switch
xtp3 t3 vref tp_on vgb top_switch
Vtpon tp_on 0 0
Vin vin_source 0 {vref/2}
Rin vin_source vin 1k

* switch gates at VGB levels: hold at 100 ns, SEL0 and its twin at 130 ns
Vhold hold_source 0 pwl(0 0 100n 0 101n {vgb})
Vsel sel_source 0 pwl(0 0 130n 0 131n {vgb})
Vseln seln_source 0 pwl(0 {vgb} 130n {vgb} 131n 0)
Rhold hold_source hold 100
Rsel sel_source sel0 100
Rseln seln_source sel0_n 100
Vsoff sel_off 0 0
Vsoffn sel_off_n 0 {vgb}

* comparator clock: CLK through 100 Ohm, gated from clock 3 on
Vclk clk_source 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_source clk 100
Ven en_source 0 pwl(0 0 {t0+2.5*tclk} 0 {t0+2.5*tclk+1n} {vdd})
Ren en_source en 100

xcore b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 t1 t2 t3 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ clkc dp dn hold hold sel0 sel_off sel_off sel_off sel0_n sel_off_n sel_off_n sel_off_n
+ vref vgb vdd 0 ancad_core
xclock clk en clkc vdd 0 clock_gate
xlatch dp dn q qb vdd 0 sr_latch

.tran 0.05n {t0+6*tclk}

.control
set num_threads=1
save v(clk) v(q) v(vdd) v(xcore.p) v(xcore.n) v(up_source)
run
* offset of P - N and g before the first step, then run again with the offset trimmed out and
* the steps scaled by g
let pn = v(xcore.p) - v(xcore.n)
meas tran pn_base find pn at=170n
meas tran pn_cal find pn at=204n
meas tran bottom_base find v(up_source) at=170n
meas tran bottom_cal find v(up_source) at=204n
let gain = (pn_cal - pn_base) / (bottom_cal - bottom_base)
let trim = -pn_base / gain
alterparam gshare = $&gain
alterparam bottom_trim = $&trim
alterparam cal_step = 0
reset
run
let pn = v(xcore.p) - v(xcore.n)
meas tran od_neg1 find pn at=236.5n
meas tran od_pos find pn at=299n
meas tran od_neg find pn at=361.5n
meas tran vdd_level find v(vdd) at=10n
let half = vdd_level / 2
meas tran t_pos trig v(clk) val=$&half td=290n rise=1 targ v(q) val=$&half td=290n rise=1
meas tran t_neg trig v(clk) val=$&half td=350n rise=1 targ v(q) val=$&half td=350n fall=1
.endc
.end
