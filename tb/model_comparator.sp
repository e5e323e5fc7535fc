Ancad model_comparator: comparator switching point on the core at N = VREF and VREF +/- 30 mV, and its decision time
.include ../cells/ancad_core.spice
.include ../cells/carray.spice
.include ../cells/bottom_switch.spice
.include ../cells/top_switch.spice
.include ../cells/clock_gate.spice
.include ../cells/sr_latch.spice

* clock n rises at 30 ns + n * 16 ns and stays high for 10.5 ns; hold at 10 ns, select at 15 ns
* Decisions 0 to 7 search the switching point at N = VREF to 31.25 uV, 9 to 12 at VREF + 30 mV
* and 14 to 17 at VREF - 30 mV, each around the last result. Clocks 8 and 13 let P and N settle
* after the common-mode steps. The decision time comes from the search's own decisions.
.param tclk=16n
.param thigh=10.5n
.param t0=30n
.param vgb=1.55
* g, and N per volt on every LSB bottom together; the model bench passes the die's own
.param gain=0.88
.param lsb_ratio=0.055
.param common=30m

Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vgb vgb_source 0 {vgb}
Rgb vgb_source vgb 100

* successive approximation of the switching point
* The bench acts as a tester. After each decision it moves all channel bottoms together, so P
* moves by the step of that decision, down after a 1 (P > N) and up after a 0. The step halves
* from decision to decision, down to 31.25 uV, so that each level is known to +/- 16 uV and the
* change over N's level is not set by the search's own steps. It starts at 4 mV (a range of
* +/- 8 mV) at VREF, and at 0.25 mV around the last result at the other levels, a range of
* +/- 0.47 mV against the largest change of 0.27 mV seen on 120 dies.
Vsize size 0 pwl(0 0 31n 0 31.1n 4m 47n 4m 47.1n 2m 63n 2m 63.1n 1m 79n 1m 79.1n 0.5m
+ 95n 0.5m 95.1n 0.25m 111n 0.25m 111.1n 0.125m 127n 0.125m 127.1n 0.0625m 143n 0.0625m
+ 143.1n 0.03125m 159n 0.03125m 159.1n 0 175n 0 175.1n 0.25m 191n 0.25m 191.1n 0.125m
+ 207n 0.125m 207.1n 0.0625m 223n 0.0625m 223.1n 0.03125m 239n 0.03125m 239.1n 0 255n 0
+ 255.1n 0.25m 271n 0.25m 271.1n 0.125m 287n 0.125m 287.1n 0.0625m 303n 0.0625m 303.1n 0.03125m)
Vwindow window 0 pulse(0 1 {t0+thigh-0.9n} 0.2n 0.2n 1.8n {tclk})
Ctrim trim 0 1p
Rtrim trim 0 1T
Btrim trim 0 I = 0.5m * v(window) * v(size) * (2 * v(q) / v(vdd) - 1)

* common-mode steps, on N through the LSB bottoms and on P through the channel bottoms
Vshift shift 0 pwl(0 0 154n 0 155n {common} 234n {common} 235n {-common})

* channel 0 bottoms, U at VREF and D at VSS as after the range shift, all moving together
Bup up_source 0 V = {vref} + (v(trim) + v(shift)) / {gain}
Bdown down_source 0 V = (v(trim) + v(shift)) / {gain}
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

* LSB bottoms, U' from VREF and D' from VSS, all moving by the same step
* About 0.54 V on every bottom moves N by 30 mV, so D' goes to -0.54 V and U' to 1.54 V. The
* resistors stand in for the LSB drivers, whose junctions would clamp there.
Bxup xup 0 V = {vref} + v(shift) / {lsb_ratio}
Bxdown xdown 0 V = v(shift) / {lsb_ratio}
Rx0 xup xb0 250
Rx1 xup xb1 500
Rx2 xup xb2 1k
Rx3 xup xb3 2k
Rx4 xup xb4 4k
Rx5 xdown xb5 250
Rx6 xdown xb6 500
Rx7 xdown xb7 1k
Rx8 xdown xb8 2k
Rx9 xdown xb9 4k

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

* hold at 10 ns, SEL0 and its twin at 15 ns
Vhold hold_source 0 pwl(0 0 10n 0 11n {vgb})
Vsel sel_source 0 pwl(0 0 15n 0 16n {vgb})
Vseln seln_source 0 pwl(0 {vgb} 15n {vgb} 16n 0)
Rhold hold_source hold 100
Rsel sel_source sel0 100
Rseln seln_source sel0_n 100
Vsoff sel_off 0 0
Vsoffn sel_off_n 0 {vgb}

* comparator clock, gated on before clock 0
* The latch fires about 3.6 ns after CLK at ss_cold, so the clock stays high well past half the
* period, and the decision is read 1 ns before it falls. The preamplifier and CT need under 2 ns
* to reset.
Vclk clk_source 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {thigh-1n} {tclk})
Rclk clk_source clk 100
Ven en_source 0 pwl(0 0 {t0-tclk/2} 0 {t0-tclk/2+1n} {vdd})
Ren en_source en 100

xcore b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 t1 t2 t3 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ clkc dp dn hold hold sel0 sel_off sel_off sel_off sel0_n sel_off_n sel_off_n sel_off_n
+ vref vgb vdd 0 ancad_core
xclock clk en clkc vdd 0 clock_gate
xlatch dp dn q qb vdd 0 sr_latch

.tran 0.25n 313n

.control
set num_threads=1
* The preamplifier's outputs carry the decision as a few hundred uV on a 0.2 V common-mode fall,
* so Newton's reltol sets the switching point: reltol=1e-4 moved it by up to 60 uV on mismatch
* dies and reltol=1e-3 by up to 0.3 mV, while 3e-5 agrees with 1e-5 within 0.2 uV
* (doc/ci_time.md). Keep abstol=1e-10: chgtol=1e-13 let the SR latch flip as the old comparator
* reset, and the search went astray.
option reltol=3e-5 abstol=1e-10
save v(clk) v(q) v(dp) v(dn) v(vdd) v(xcore.p) v(xcore.n) v(vref)
run
let pn = v(xcore.p) - v(xcore.n)
let level = v(q) / v(vdd)
let lowest = (v(dp) + v(dn) - abs(v(dp) - v(dn))) / 2
let half = v(vdd)[0] / 2

* P - N 1 ns before each rise, the latch 1 ns before the fall, and the time from the bench
* clock to the falling comparator output
foreach clock 0 1 2 3 4 5 6 7 9 10 11 12 14 15 16 17
  let before = 30n + $clock * 16n - 1n
  let latched = before + 10.5n
  meas tran pn{$clock} find pn at=$&before
  meas tran decision{$clock} find level at=$&latched
  meas tran delay{$clock} trig v(clk) val=$&half td=$&before rise=1 targ lowest val=$&half td=$&before fall=1
end

* N against VREF at the last decision of each level
let cm = v(xcore.n) - v(vref)
meas tran cm_mid find cm at=141n
meas tran cm_high find cm at=221n
meas tran cm_low find cm at=301n
.endc
.end
