Ancad comp_cm: comparator offset on the core at three common-mode levels, VREF and VREF +/- 30 mV
.include ../cells/ancad_core.spice

* clock n rises at 50 ns + n * 16 ns; hold at 20 ns, select at 30 ns
* Decisions 0 to 10 search the offset at VREF, 12 to 21 at VREF + 30 mV, 23 to 32 at VREF - 30 mV.
* Clocks 11 and 22 let P and N settle after the common-mode steps.
.param tclk=16n
.param t0=50n
.param vgb=1.55
* g, and N per volt on every LSB bottom (0.0551 from cap_weights at tt)
.param gain=0.9085
.param lsb_ratio=0.0551
.param common=30m

Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vgb vgb_source 0 {vgb}
Rgb vgb_source vgb 100

* successive approximation of the switching point
* The bench acts as a tester. After each decision it moves all channel bottoms together, so P
* moves by the step of that decision, down after a 1 (P > N) and up after a 0. The step halves
* from decision to decision and ends at 31 uV. It starts at 32 mV (a range of +/- 64 mV) at VREF,
* and at 16 mV around the last result at the other levels.
Vsize size 0 pwl(0 0 51n 0m 51.1n 32m 67n 32m 67.1n 16m 83n 16m 83.1n 8m 99n 8m 99.1n 4m 115n
+ 4m 115.1n 2m 131n 2m 131.1n 1m 147n 1m 147.1n 0.5m 163n 0.5m 163.1n 0.25m 179n 0.25m 179.1n
+ 0.125m 195n 0.125m 195.1n 0.0625m 211n 0.0625m 211.1n 0.03125m 227n 0.03125m 227.1n 0m 243n
+ 0m 243.1n 16m 259n 16m 259.1n 8m 275n 8m 275.1n 4m 291n 4m 291.1n 2m 307n 2m 307.1n 1m 323n
+ 1m 323.1n 0.5m 339n 0.5m 339.1n 0.25m 355n 0.25m 355.1n 0.125m 371n 0.125m 371.1n 0.0625m
+ 387n 0.0625m 387.1n 0.03125m 403n 0.03125m 403.1n 0m 419n 0m 419.1n 16m 435n 16m 435.1n 8m
+ 451n 8m 451.1n 4m 467n 4m 467.1n 2m 483n 2m 483.1n 1m 499n 1m 499.1n 0.5m 515n 0.5m 515.1n
+ 0.25m 531n 0.25m 531.1n 0.125m 547n 0.125m 547.1n 0.0625m 563n 0.0625m 563.1n 0.03125m)
Vwindow window 0 pulse(0 1 {t0+tclk/2+1n} 0.2n 0.2n 1.8n {tclk})
Ctrim trim 0 1p
Rtrim trim 0 1T
Btrim trim 0 I = 0.5m * v(window) * v(size) * (2 * v(q) / v(vdd) - 1)

* common-mode steps, on N through the LSB bottoms and on P through the channel bottoms
Vshift shift 0 pwl(0 0 222n 0 223n {common} 398n {common} 399n {-common})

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

* hold at 20 ns, SEL0 and its twin at 30 ns
Vhold hold_source 0 pwl(0 0 20n 0 21n {vgb})
Vsel sel_source 0 pwl(0 0 30n 0 31n {vgb})
Vseln seln_source 0 pwl(0 {vgb} 30n {vgb} 31n 0)
Rhold hold_source hold 100
Rsel sel_source sel0 100
Rseln seln_source sel0_n 100
Vsoff sel_off 0 0
Vsoffn sel_off_n 0 {vgb}

* comparator clock, gated on before clock 0
Vclk clk_source 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tclk/2-1n} {tclk})
Rclk clk_source clk 100
Ven en_source 0 pwl(0 0 {t0-tclk/2} 0 {t0-tclk/2+1n} {vdd})
Ren en_source en 100

xcore b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 t1 t2 t3 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ clkc dp dn hold hold sel0 sel_off sel_off sel_off sel0_n sel_off_n sel_off_n sel_off_n
+ vref vgb vdd 0 ancad_core
xclock clk en clkc vdd 0 clock_gate
xlatch dp dn q qb vdd 0 sr_latch

.tran 0.1n 578n

.control
set num_threads=1
* With the configuration's reltol the offset of a die moved by up to 0.5 LSB against reltol=1e-4
* or a 0.05 ns step, which agree within 0.07 LSB. abstol=1e-10 got an ss_cold die past a
* timestep too small at a decision.
option reltol=1e-4 abstol=1e-10
save v(q) v(vdd) v(vref) v(xcore.p) v(xcore.n)
run
let pn = v(xcore.p) - v(xcore.n)
let level = v(q) / v(vdd)

* P - N 1 ns before each rise, and the latch 1 ns before the fall
meas tran pn0 find pn at=49n
meas tran decision0 find level at=57n
meas tran pn1 find pn at=65n
meas tran decision1 find level at=73n
meas tran pn2 find pn at=81n
meas tran decision2 find level at=89n
meas tran pn3 find pn at=97n
meas tran decision3 find level at=105n
meas tran pn4 find pn at=113n
meas tran decision4 find level at=121n
meas tran pn5 find pn at=129n
meas tran decision5 find level at=137n
meas tran pn6 find pn at=145n
meas tran decision6 find level at=153n
meas tran pn7 find pn at=161n
meas tran decision7 find level at=169n
meas tran pn8 find pn at=177n
meas tran decision8 find level at=185n
meas tran pn9 find pn at=193n
meas tran decision9 find level at=201n
meas tran pn10 find pn at=209n
meas tran decision10 find level at=217n
meas tran pn12 find pn at=241n
meas tran decision12 find level at=249n
meas tran pn13 find pn at=257n
meas tran decision13 find level at=265n
meas tran pn14 find pn at=273n
meas tran decision14 find level at=281n
meas tran pn15 find pn at=289n
meas tran decision15 find level at=297n
meas tran pn16 find pn at=305n
meas tran decision16 find level at=313n
meas tran pn17 find pn at=321n
meas tran decision17 find level at=329n
meas tran pn18 find pn at=337n
meas tran decision18 find level at=345n
meas tran pn19 find pn at=353n
meas tran decision19 find level at=361n
meas tran pn20 find pn at=369n
meas tran decision20 find level at=377n
meas tran pn21 find pn at=385n
meas tran decision21 find level at=393n
meas tran pn23 find pn at=417n
meas tran decision23 find level at=425n
meas tran pn24 find pn at=433n
meas tran decision24 find level at=441n
meas tran pn25 find pn at=449n
meas tran decision25 find level at=457n
meas tran pn26 find pn at=465n
meas tran decision26 find level at=473n
meas tran pn27 find pn at=481n
meas tran decision27 find level at=489n
meas tran pn28 find pn at=497n
meas tran decision28 find level at=505n
meas tran pn29 find pn at=513n
meas tran decision29 find level at=521n
meas tran pn30 find pn at=529n
meas tran decision30 find level at=537n
meas tran pn31 find pn at=545n
meas tran decision31 find level at=553n
meas tran pn32 find pn at=561n
meas tran decision32 find level at=569n

* N against VREF at the last decision of each level
let cm = v(xcore.n) - v(vref)
meas tran cm_mid find cm at=209n
meas tran cm_high find cm at=385n
meas tran cm_low find cm at=561n
.endc
.end
