Ancad cap_weights: weight of every array capacitor on P - N, one small step per bottom
.include ../cells/ancad_core.spice

.param vgb=1.55
* bottom step, small so that P and N stay within a few mV of the decision level
.param step=20m
.param t_hold=20n
* first step 130 ns after the hold, since P - N drifts for tens of ns after it
.param t_first=150n
.param slot=25n

Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vgb vgb_source 0 {vgb}
Rgb vgb_source vgb 100

* channel 0 bottoms after the range shift, U at VREF and D at VSS
* Each driver has its own rail, which steps once in its own slot. U rails step down and D
* rails up, in turns, so that P stays near VREF.
Vr0 rs0 0 pwl(0 {vref} {t_first+0*slot} {vref} {t_first+0*slot+1n} {vref-step})
Vr1 rs1 0 pwl(0 {vref} {t_first+2*slot} {vref} {t_first+2*slot+1n} {vref-step})
Vr2 rs2 0 pwl(0 {vref} {t_first+4*slot} {vref} {t_first+4*slot+1n} {vref-step})
Vr3 rs3 0 pwl(0 {vref} {t_first+6*slot} {vref} {t_first+6*slot+1n} {vref-step})
Vr4 rs4 0 pwl(0 {vref} {t_first+8*slot} {vref} {t_first+8*slot+1n} {vref-step})
Vr5 rs5 0 pwl(0 0 {t_first+1*slot} 0 {t_first+1*slot+1n} {step})
Vr6 rs6 0 pwl(0 0 {t_first+3*slot} 0 {t_first+3*slot+1n} {step})
Vr7 rs7 0 pwl(0 0 {t_first+5*slot} 0 {t_first+5*slot+1n} {step})
Vr8 rs8 0 pwl(0 0 {t_first+7*slot} 0 {t_first+7*slot+1n} {step})
Vr9 rs9 0 pwl(0 0 {t_first+9*slot} 0 {t_first+9*slot+1n} {step})
Rr0 rs0 r0 100
Rr1 rs1 r1 100
Rr2 rs2 r2 100
Rr3 rs3 r3 100
Rr4 rs4 r4 100
Rr5 rs5 r5 100
Rr6 rs6 r6 100
Rr7 rs7 r7 100
Rr8 rs8 r8 100
Rr9 rs9 r9 100
xbs0 b0 vin 0 0 0 vgb r0 vgb 0 bottom_switch scale=8
xbs1 b1 vin 0 0 0 vgb r1 vgb 0 bottom_switch scale=4
xbs2 b2 vin 0 0 0 vgb r2 vgb 0 bottom_switch scale=2
xbs3 b3 vin 0 0 0 vgb r3 vgb 0 bottom_switch scale=1
xbs4 b4 vin 0 0 0 vgb r4 vgb 0 bottom_switch scale=1
xbs5 b5 vin vdd vdd 0 vgb vref vgb r5 bottom_switch scale=8
xbs6 b6 vin vdd vdd 0 vgb vref vgb r6 bottom_switch scale=4
xbs7 b7 vin vdd vdd 0 vgb vref vgb r7 bottom_switch scale=2
xbs8 b8 vin vdd vdd 0 vgb vref vgb r8 bottom_switch scale=1
xbs9 b9 vin vdd vdd 0 vgb vref vgb r9 bottom_switch scale=1

* LSB bottoms at rest, U' at VREF and D' at VSS, stepping likewise after the channel
Vx0 xs0 0 pwl(0 {vref} {t_first+10*slot} {vref} {t_first+10*slot+1n} {vref-step})
Vx1 xs1 0 pwl(0 {vref} {t_first+12*slot} {vref} {t_first+12*slot+1n} {vref-step})
Vx2 xs2 0 pwl(0 {vref} {t_first+14*slot} {vref} {t_first+14*slot+1n} {vref-step})
Vx3 xs3 0 pwl(0 {vref} {t_first+16*slot} {vref} {t_first+16*slot+1n} {vref-step})
Vx4 xs4 0 pwl(0 {vref} {t_first+18*slot} {vref} {t_first+18*slot+1n} {vref-step})
Vx5 xs5 0 pwl(0 0 {t_first+11*slot} 0 {t_first+11*slot+1n} {step})
Vx6 xs6 0 pwl(0 0 {t_first+13*slot} 0 {t_first+13*slot+1n} {step})
Vx7 xs7 0 pwl(0 0 {t_first+15*slot} 0 {t_first+15*slot+1n} {step})
Vx8 xs8 0 pwl(0 0 {t_first+17*slot} 0 {t_first+17*slot+1n} {step})
Vx9 xs9 0 pwl(0 0 {t_first+19*slot} 0 {t_first+19*slot+1n} {step})
Rx0 xs0 x0 100
Rx1 xs1 x1 100
Rx2 xs2 x2 100
Rx3 xs3 x3 100
Rx4 xs4 x4 100
Rx5 xs5 x5 100
Rx6 xs6 x6 100
Rx7 xs7 x7 100
Rx8 xs8 x8 100
Rx9 xs9 x9 100
xld0 vdd xb0 x0 0 lsb_driver scale=16
xld1 vdd xb1 x1 0 lsb_driver scale=8
xld2 vdd xb2 x2 0 lsb_driver scale=4
xld3 vdd xb3 x3 0 lsb_driver scale=2
xld4 vdd xb4 x4 0 lsb_driver scale=1
xld5 0 xb5 vref x5 lsb_driver scale=16
xld6 0 xb6 vref x6 lsb_driver scale=8
xld7 0 xb7 vref x7 lsb_driver scale=4
xld8 0 xb8 vref x8 lsb_driver scale=2
xld9 0 xb9 vref x9 lsb_driver scale=1

* other channels, tops held at VREF
xarr1 t1 vin vin vin vin vin vin vin vin vin vin carray
xarr2 t2 vin vin vin vin vin vin vin vin vin vin carray
xarr3 t3 vin vin vin vin vin vin vin vin vin vin carray
xtp1 t1 vref 0 vgb top_switch
xtp2 t2 vref 0 vgb top_switch
xtp3 t3 vref 0 vgb top_switch
Vin vin_source 0 {vref/2}
Rin vin_source vin 1k

* precharge open at 20 ns, SEL0 and its twin closed, the others open, comparator in reset
Vhold hold_source 0 pwl(0 0 {t_hold} 0 {t_hold+1n} {vgb})
Rhold hold_source hold 100
Vsel sel_source 0 {vgb}
Rsel sel_source sel0 100
Rseln 0 sel0_n 100
Vsoffn sel_off_n 0 {vgb}
Rclk 0 clk 100
Ren 0 en 100

xcore b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 t1 t2 t3 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ clkc dp dn hold hold sel0 0 0 0 sel0_n sel_off_n sel_off_n sel_off_n
+ vref vgb vdd 0 ancad_core
xclock clk en clkc vdd 0 clock_gate
xlatch dp dn q qb vdd 0 sr_latch

* one bottom every 25 ns from 150 ns
.tran 1n 650n

.control
set num_threads=1
* The smallest step, 18 uV on N from a 1 C0 LSB capacitor, must be read to a few nV, so the
* tolerances are far tighter than the configuration's.
option reltol=1e-5 vntol=1e-9
save v(xcore.p) v(xcore.n)
save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9)
save v(xb0) v(xb1) v(xb2) v(xb3) v(xb4) v(xb5) v(xb6) v(xb7) v(xb8) v(xb9)
run
let pn = v(xcore.p) - v(xcore.n)

* P - N and the bottom 1 ns before and 24 ns after each step
meas tran pn_before0 find pn at=149n
meas tran pn_after0 find pn at=174n
meas tran bottom_before0 find v(b0) at=149n
meas tran bottom_after0 find v(b0) at=174n
let chan0 = (pn_after0 - pn_before0) / (bottom_after0 - bottom_before0)
meas tran pn_before1 find pn at=174n
meas tran pn_after1 find pn at=199n
meas tran bottom_before1 find v(b5) at=174n
meas tran bottom_after1 find v(b5) at=199n
let chan5 = (pn_after1 - pn_before1) / (bottom_after1 - bottom_before1)
meas tran pn_before2 find pn at=199n
meas tran pn_after2 find pn at=224n
meas tran bottom_before2 find v(b1) at=199n
meas tran bottom_after2 find v(b1) at=224n
let chan1 = (pn_after2 - pn_before2) / (bottom_after2 - bottom_before2)
meas tran pn_before3 find pn at=224n
meas tran pn_after3 find pn at=249n
meas tran bottom_before3 find v(b6) at=224n
meas tran bottom_after3 find v(b6) at=249n
let chan6 = (pn_after3 - pn_before3) / (bottom_after3 - bottom_before3)
meas tran pn_before4 find pn at=249n
meas tran pn_after4 find pn at=274n
meas tran bottom_before4 find v(b2) at=249n
meas tran bottom_after4 find v(b2) at=274n
let chan2 = (pn_after4 - pn_before4) / (bottom_after4 - bottom_before4)
meas tran pn_before5 find pn at=274n
meas tran pn_after5 find pn at=299n
meas tran bottom_before5 find v(b7) at=274n
meas tran bottom_after5 find v(b7) at=299n
let chan7 = (pn_after5 - pn_before5) / (bottom_after5 - bottom_before5)
meas tran pn_before6 find pn at=299n
meas tran pn_after6 find pn at=324n
meas tran bottom_before6 find v(b3) at=299n
meas tran bottom_after6 find v(b3) at=324n
let chan3 = (pn_after6 - pn_before6) / (bottom_after6 - bottom_before6)
meas tran pn_before7 find pn at=324n
meas tran pn_after7 find pn at=349n
meas tran bottom_before7 find v(b8) at=324n
meas tran bottom_after7 find v(b8) at=349n
let chan8 = (pn_after7 - pn_before7) / (bottom_after7 - bottom_before7)
meas tran pn_before8 find pn at=349n
meas tran pn_after8 find pn at=374n
meas tran bottom_before8 find v(b4) at=349n
meas tran bottom_after8 find v(b4) at=374n
let chan4 = (pn_after8 - pn_before8) / (bottom_after8 - bottom_before8)
meas tran pn_before9 find pn at=374n
meas tran pn_after9 find pn at=399n
meas tran bottom_before9 find v(b9) at=374n
meas tran bottom_after9 find v(b9) at=399n
let chan9 = (pn_after9 - pn_before9) / (bottom_after9 - bottom_before9)
meas tran pn_before10 find pn at=399n
meas tran pn_after10 find pn at=424n
meas tran bottom_before10 find v(xb0) at=399n
meas tran bottom_after10 find v(xb0) at=424n
let lsb0 = (pn_after10 - pn_before10) / (bottom_after10 - bottom_before10)
meas tran pn_before11 find pn at=424n
meas tran pn_after11 find pn at=449n
meas tran bottom_before11 find v(xb5) at=424n
meas tran bottom_after11 find v(xb5) at=449n
let lsb5 = (pn_after11 - pn_before11) / (bottom_after11 - bottom_before11)
meas tran pn_before12 find pn at=449n
meas tran pn_after12 find pn at=474n
meas tran bottom_before12 find v(xb1) at=449n
meas tran bottom_after12 find v(xb1) at=474n
let lsb1 = (pn_after12 - pn_before12) / (bottom_after12 - bottom_before12)
meas tran pn_before13 find pn at=474n
meas tran pn_after13 find pn at=499n
meas tran bottom_before13 find v(xb6) at=474n
meas tran bottom_after13 find v(xb6) at=499n
let lsb6 = (pn_after13 - pn_before13) / (bottom_after13 - bottom_before13)
meas tran pn_before14 find pn at=499n
meas tran pn_after14 find pn at=524n
meas tran bottom_before14 find v(xb2) at=499n
meas tran bottom_after14 find v(xb2) at=524n
let lsb2 = (pn_after14 - pn_before14) / (bottom_after14 - bottom_before14)
meas tran pn_before15 find pn at=524n
meas tran pn_after15 find pn at=549n
meas tran bottom_before15 find v(xb7) at=524n
meas tran bottom_after15 find v(xb7) at=549n
let lsb7 = (pn_after15 - pn_before15) / (bottom_after15 - bottom_before15)
meas tran pn_before16 find pn at=549n
meas tran pn_after16 find pn at=574n
meas tran bottom_before16 find v(xb3) at=549n
meas tran bottom_after16 find v(xb3) at=574n
let lsb3 = (pn_after16 - pn_before16) / (bottom_after16 - bottom_before16)
meas tran pn_before17 find pn at=574n
meas tran pn_after17 find pn at=599n
meas tran bottom_before17 find v(xb8) at=574n
meas tran bottom_after17 find v(xb8) at=599n
let lsb8 = (pn_after17 - pn_before17) / (bottom_after17 - bottom_before17)
meas tran pn_before18 find pn at=599n
meas tran pn_after18 find pn at=624n
meas tran bottom_before18 find v(xb4) at=599n
meas tran bottom_after18 find v(xb4) at=624n
let lsb4 = (pn_after18 - pn_before18) / (bottom_after18 - bottom_before18)
meas tran pn_before19 find pn at=624n
meas tran pn_after19 find pn at=649n
meas tran bottom_before19 find v(xb9) at=624n
meas tran bottom_after19 find v(xb9) at=649n
let lsb9 = (pn_after19 - pn_before19) / (bottom_after19 - bottom_before19)

print chan0 chan5 chan1 chan6 chan2 chan7 chan3 chan8 chan4 chan9
print lsb0 lsb5 lsb1 lsb6 lsb2 lsb7 lsb3 lsb8 lsb4 lsb9

* P and N after the hold
meas tran p_hold find v(xcore.p) at=149n
meas tran n_hold find v(xcore.n) at=149n
.endc
.end
