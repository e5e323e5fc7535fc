Ancad model_weights: P - N, N and X per volt on every bottom of the four channels and the LSB array
.include ../cells/ancad_core.spice
.include ../cells/carray.spice
.include ../cells/top_switch.spice
.include ../cells/sel_tg.spice

* One hold opens every top and the precharge at 20 ns. Channel 0 is selected first and its
* bottoms step one a slot, then the LSB bottoms, then each of channels 1 to 3 is selected in
* turn and steps its bottoms. P - N drifts for tens of ns after the hold, but each slot is read
* at two corners of the rails, and starting the slots 40 or 130 ns after the hold changed no
* weight by more than 1e-4 LSB.
.param vgb=1.55
.param step=20m
.param slot=12n
.param t_hold=20n
.param t_first=60n
* a select change and its settling, then ten slots
.param turn=140n
.param s1={t_first+20*slot+20n} s2={s1+turn} s3={s2+turn}

Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vgb vgb_source 0 {vgb}
Rgb vgb_source vgb 100

* Every bottom has its own rail, which steps once in its slot, U and U' rails down and D and D'
* rails up, in turns, so that P and N stay near VREF. A weight is a ratio of capacitances, so a
* resistor of a driver's on-resistance stands in for each driver and keeps the run short. Slots
* follow the order U8 D8 U4 D4 and so on.
.param rdrv=4k

* channel 0
Vc0r0 bs0 0 pwl(0 {vref} {t_first+0*slot} {vref} {t_first+0*slot+1n} {vref-step})
Vc0r1 bs1 0 pwl(0 {vref} {t_first+2*slot} {vref} {t_first+2*slot+1n} {vref-step})
Vc0r2 bs2 0 pwl(0 {vref} {t_first+4*slot} {vref} {t_first+4*slot+1n} {vref-step})
Vc0r3 bs3 0 pwl(0 {vref} {t_first+6*slot} {vref} {t_first+6*slot+1n} {vref-step})
Vc0r4 bs4 0 pwl(0 {vref} {t_first+8*slot} {vref} {t_first+8*slot+1n} {vref-step})
Vc0r5 bs5 0 pwl(0 0 {t_first+1*slot} 0 {t_first+1*slot+1n} {step})
Vc0r6 bs6 0 pwl(0 0 {t_first+3*slot} 0 {t_first+3*slot+1n} {step})
Vc0r7 bs7 0 pwl(0 0 {t_first+5*slot} 0 {t_first+5*slot+1n} {step})
Vc0r8 bs8 0 pwl(0 0 {t_first+7*slot} 0 {t_first+7*slot+1n} {step})
Vc0r9 bs9 0 pwl(0 0 {t_first+9*slot} 0 {t_first+9*slot+1n} {step})
Rc0r0 bs0 b0 {rdrv/8}
Rc0r1 bs1 b1 {rdrv/4}
Rc0r2 bs2 b2 {rdrv/2}
Rc0r3 bs3 b3 {rdrv}
Rc0r4 bs4 b4 {rdrv}
Rc0r5 bs5 b5 {rdrv/8}
Rc0r6 bs6 b6 {rdrv/4}
Rc0r7 bs7 b7 {rdrv/2}
Rc0r8 bs8 b8 {rdrv}
Rc0r9 bs9 b9 {rdrv}

* LSB array, after channel 0
Vxr0 xbs0 0 pwl(0 {vref} {t_first+10*slot+0*slot} {vref} {t_first+10*slot+0*slot+1n} {vref-step})
Vxr1 xbs1 0 pwl(0 {vref} {t_first+10*slot+2*slot} {vref} {t_first+10*slot+2*slot+1n} {vref-step})
Vxr2 xbs2 0 pwl(0 {vref} {t_first+10*slot+4*slot} {vref} {t_first+10*slot+4*slot+1n} {vref-step})
Vxr3 xbs3 0 pwl(0 {vref} {t_first+10*slot+6*slot} {vref} {t_first+10*slot+6*slot+1n} {vref-step})
Vxr4 xbs4 0 pwl(0 {vref} {t_first+10*slot+8*slot} {vref} {t_first+10*slot+8*slot+1n} {vref-step})
Vxr5 xbs5 0 pwl(0 0 {t_first+10*slot+1*slot} 0 {t_first+10*slot+1*slot+1n} {step})
Vxr6 xbs6 0 pwl(0 0 {t_first+10*slot+3*slot} 0 {t_first+10*slot+3*slot+1n} {step})
Vxr7 xbs7 0 pwl(0 0 {t_first+10*slot+5*slot} 0 {t_first+10*slot+5*slot+1n} {step})
Vxr8 xbs8 0 pwl(0 0 {t_first+10*slot+7*slot} 0 {t_first+10*slot+7*slot+1n} {step})
Vxr9 xbs9 0 pwl(0 0 {t_first+10*slot+9*slot} 0 {t_first+10*slot+9*slot+1n} {step})
Rxr0 xbs0 xb0 {rdrv/16}
Rxr1 xbs1 xb1 {rdrv/8}
Rxr2 xbs2 xb2 {rdrv/4}
Rxr3 xbs3 xb3 {rdrv/2}
Rxr4 xbs4 xb4 {rdrv}
Rxr5 xbs5 xb5 {rdrv/16}
Rxr6 xbs6 xb6 {rdrv/8}
Rxr7 xbs7 xb7 {rdrv/4}
Rxr8 xbs8 xb8 {rdrv/2}
Rxr9 xbs9 xb9 {rdrv}

* Channels 1 to 3 carry what ancad_top puts on their tops: TPk of four fingers, three off
* select switches and its estimated wire loads (10 fF and 103 fF).

* channel 1
Vc1r0 c1bs0 0 pwl(0 {vref} {s1+0*slot} {vref} {s1+0*slot+1n} {vref-step})
Vc1r1 c1bs1 0 pwl(0 {vref} {s1+2*slot} {vref} {s1+2*slot+1n} {vref-step})
Vc1r2 c1bs2 0 pwl(0 {vref} {s1+4*slot} {vref} {s1+4*slot+1n} {vref-step})
Vc1r3 c1bs3 0 pwl(0 {vref} {s1+6*slot} {vref} {s1+6*slot+1n} {vref-step})
Vc1r4 c1bs4 0 pwl(0 {vref} {s1+8*slot} {vref} {s1+8*slot+1n} {vref-step})
Vc1r5 c1bs5 0 pwl(0 0 {s1+1*slot} 0 {s1+1*slot+1n} {step})
Vc1r6 c1bs6 0 pwl(0 0 {s1+3*slot} 0 {s1+3*slot+1n} {step})
Vc1r7 c1bs7 0 pwl(0 0 {s1+5*slot} 0 {s1+5*slot+1n} {step})
Vc1r8 c1bs8 0 pwl(0 0 {s1+7*slot} 0 {s1+7*slot+1n} {step})
Vc1r9 c1bs9 0 pwl(0 0 {s1+9*slot} 0 {s1+9*slot+1n} {step})
Rc1r0 c1bs0 c1b0 {rdrv/8}
Rc1r1 c1bs1 c1b1 {rdrv/4}
Rc1r2 c1bs2 c1b2 {rdrv/2}
Rc1r3 c1bs3 c1b3 {rdrv}
Rc1r4 c1bs4 c1b4 {rdrv}
Rc1r5 c1bs5 c1b5 {rdrv/8}
Rc1r6 c1bs6 c1b6 {rdrv/4}
Rc1r7 c1bs7 c1b7 {rdrv/2}
Rc1r8 c1bs8 c1b8 {rdrv}
Rc1r9 c1bs9 c1b9 {rdrv}
xarr1 t1 c1b0 c1b1 c1b2 c1b3 c1b4 c1b5 c1b6 c1b7 c1b8 c1b9 carray
xtp1 t1 vref pre vgb top_switch scale=4
xdummy1_1 t1 vref 0 vgb vgb 0 sel_tg
xdummy1_2 t1 vref 0 vgb vgb 0 sel_tg
xdummy1_3 t1 vref 0 vgb vgb 0 sel_tg
cw_t1 t1 0 113f

* channel 2
Vc2r0 c2bs0 0 pwl(0 {vref} {s2+0*slot} {vref} {s2+0*slot+1n} {vref-step})
Vc2r1 c2bs1 0 pwl(0 {vref} {s2+2*slot} {vref} {s2+2*slot+1n} {vref-step})
Vc2r2 c2bs2 0 pwl(0 {vref} {s2+4*slot} {vref} {s2+4*slot+1n} {vref-step})
Vc2r3 c2bs3 0 pwl(0 {vref} {s2+6*slot} {vref} {s2+6*slot+1n} {vref-step})
Vc2r4 c2bs4 0 pwl(0 {vref} {s2+8*slot} {vref} {s2+8*slot+1n} {vref-step})
Vc2r5 c2bs5 0 pwl(0 0 {s2+1*slot} 0 {s2+1*slot+1n} {step})
Vc2r6 c2bs6 0 pwl(0 0 {s2+3*slot} 0 {s2+3*slot+1n} {step})
Vc2r7 c2bs7 0 pwl(0 0 {s2+5*slot} 0 {s2+5*slot+1n} {step})
Vc2r8 c2bs8 0 pwl(0 0 {s2+7*slot} 0 {s2+7*slot+1n} {step})
Vc2r9 c2bs9 0 pwl(0 0 {s2+9*slot} 0 {s2+9*slot+1n} {step})
Rc2r0 c2bs0 c2b0 {rdrv/8}
Rc2r1 c2bs1 c2b1 {rdrv/4}
Rc2r2 c2bs2 c2b2 {rdrv/2}
Rc2r3 c2bs3 c2b3 {rdrv}
Rc2r4 c2bs4 c2b4 {rdrv}
Rc2r5 c2bs5 c2b5 {rdrv/8}
Rc2r6 c2bs6 c2b6 {rdrv/4}
Rc2r7 c2bs7 c2b7 {rdrv/2}
Rc2r8 c2bs8 c2b8 {rdrv}
Rc2r9 c2bs9 c2b9 {rdrv}
xarr2 t2 c2b0 c2b1 c2b2 c2b3 c2b4 c2b5 c2b6 c2b7 c2b8 c2b9 carray
xtp2 t2 vref pre vgb top_switch scale=4
xdummy2_1 t2 vref 0 vgb vgb 0 sel_tg
xdummy2_2 t2 vref 0 vgb vgb 0 sel_tg
xdummy2_3 t2 vref 0 vgb vgb 0 sel_tg
cw_t2 t2 0 113f

* channel 3
Vc3r0 c3bs0 0 pwl(0 {vref} {s3+0*slot} {vref} {s3+0*slot+1n} {vref-step})
Vc3r1 c3bs1 0 pwl(0 {vref} {s3+2*slot} {vref} {s3+2*slot+1n} {vref-step})
Vc3r2 c3bs2 0 pwl(0 {vref} {s3+4*slot} {vref} {s3+4*slot+1n} {vref-step})
Vc3r3 c3bs3 0 pwl(0 {vref} {s3+6*slot} {vref} {s3+6*slot+1n} {vref-step})
Vc3r4 c3bs4 0 pwl(0 {vref} {s3+8*slot} {vref} {s3+8*slot+1n} {vref-step})
Vc3r5 c3bs5 0 pwl(0 0 {s3+1*slot} 0 {s3+1*slot+1n} {step})
Vc3r6 c3bs6 0 pwl(0 0 {s3+3*slot} 0 {s3+3*slot+1n} {step})
Vc3r7 c3bs7 0 pwl(0 0 {s3+5*slot} 0 {s3+5*slot+1n} {step})
Vc3r8 c3bs8 0 pwl(0 0 {s3+7*slot} 0 {s3+7*slot+1n} {step})
Vc3r9 c3bs9 0 pwl(0 0 {s3+9*slot} 0 {s3+9*slot+1n} {step})
Rc3r0 c3bs0 c3b0 {rdrv/8}
Rc3r1 c3bs1 c3b1 {rdrv/4}
Rc3r2 c3bs2 c3b2 {rdrv/2}
Rc3r3 c3bs3 c3b3 {rdrv}
Rc3r4 c3bs4 c3b4 {rdrv}
Rc3r5 c3bs5 c3b5 {rdrv/8}
Rc3r6 c3bs6 c3b6 {rdrv/4}
Rc3r7 c3bs7 c3b7 {rdrv/2}
Rc3r8 c3bs8 c3b8 {rdrv}
Rc3r9 c3bs9 c3b9 {rdrv}
xarr3 t3 c3b0 c3b1 c3b2 c3b3 c3b4 c3b5 c3b6 c3b7 c3b8 c3b9 carray
xtp3 t3 vref pre vgb top_switch scale=4
xdummy3_1 t3 vref 0 vgb vgb 0 sel_tg
xdummy3_2 t3 vref 0 vgb vgb 0 sel_tg
xdummy3_3 t3 vref 0 vgb vgb 0 sel_tg
cw_t3 t3 0 113f

* switch gates: precharge and tops open at the hold, select switches and their twins change
* 20 ns before each channel's first slot
Vpre pre_source 0 pwl(0 0 {t_hold} 0 {t_hold+1n} {vgb})
Rpre pre_source pre 100
Vsel0 sel0_source 0 pwl(0 {vgb} {s1-20n} {vgb} {s1-19n} 0)
Vsel1 sel1_source 0 pwl(0 0 {s1-15n} 0 {s1-14n} {vgb} {s2-20n} {vgb} {s2-19n} 0)
Vsel2 sel2_source 0 pwl(0 0 {s2-15n} 0 {s2-14n} {vgb} {s3-20n} {vgb} {s3-19n} 0)
Vsel3 sel3_source 0 pwl(0 0 {s3-15n} 0 {s3-14n} {vgb})
Bsel0n sel0n_source 0 V = {vgb} - v(sel0_source)
Bsel1n sel1n_source 0 V = {vgb} - v(sel1_source)
Bsel2n sel2n_source 0 V = {vgb} - v(sel2_source)
Bsel3n sel3n_source 0 V = {vgb} - v(sel3_source)
Rsel0 sel0_source sel0 100
Rsel0n sel0n_source sel0_n 100
Rsel1 sel1_source sel1 100
Rsel1n sel1n_source sel1_n 100
Rsel2 sel2_source sel2 100
Rsel2n sel2n_source sel2_n 100
Rsel3 sel3_source sel3 100
Rsel3n sel3n_source sel3_n 100

* comparator in reset, its clock held low
Rclk 0 clkc 100

xcore b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 t1 t2 t3 xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xb8 xb9
+ clkc dp dn pre pre sel0 sel1 sel2 sel3 sel0_n sel1_n sel2_n sel3_n
+ vref vgb vdd 0 ancad_core

.tran 1n 740n

.control
set num_threads=1
* The smallest step, 18 uV on N from a 1 C0 LSB capacitor, must be read to a few nV, so the
* tolerances are far tighter than the configuration's. Against reltol=1e-5 and a 0.5 ns step,
* reltol=3e-5 and a 1 ns step move no weight by more than 0.006 LSB, in half the time.
option reltol=3e-5 vntol=1e-9
save v(xcore.p) v(xcore.n) v(xcore.x)
save v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(b8) v(b9)
save v(xb0) v(xb1) v(xb2) v(xb3) v(xb4) v(xb5) v(xb6) v(xb7) v(xb8) v(xb9)
save v(c1b0) v(c1b1) v(c1b2) v(c1b3) v(c1b4) v(c1b5) v(c1b6) v(c1b7) v(c1b8) v(c1b9)
save v(c2b0) v(c2b1) v(c2b2) v(c2b3) v(c2b4) v(c2b5) v(c2b6) v(c2b7) v(c2b8) v(c2b9)
save v(c3b0) v(c3b1) v(c3b2) v(c3b3) v(c3b4) v(c3b5) v(c3b6) v(c3b7) v(c3b8) v(c3b9)
run
let pn = v(xcore.p) - v(xcore.n)
let slot = 12n

* P - N, X and the bottom where each step starts and where the next one starts. Both are
* corners of the rails, so the simulator has a point there and nothing is interpolated.
let start = 60n
let index = 0
foreach bottom 0 5 1 6 2 7 3 8 4 9
  let before = start + index * slot
  let after = before + slot
  meas tran pn_a find pn at=$&before
  meas tran pn_b find pn at=$&after
  meas tran bottom_a find v(b{$bottom}) at=$&before
  meas tran bottom_b find v(b{$bottom}) at=$&after
  let chan0_{$bottom} = (pn_b - pn_a) / (bottom_b - bottom_a)
  print chan0_{$bottom}
  let index = index + 1
end
foreach bottom 0 5 1 6 2 7 3 8 4 9
  let before = start + index * slot
  let after = before + slot
  meas tran pn_a find pn at=$&before
  meas tran pn_b find pn at=$&after
  meas tran x_a find v(xcore.x) at=$&before
  meas tran x_b find v(xcore.x) at=$&after
  meas tran bottom_a find v(xb{$bottom}) at=$&before
  meas tran bottom_b find v(xb{$bottom}) at=$&after
  let lsb_n{$bottom} = -(pn_b - pn_a) / (bottom_b - bottom_a)
  let lsb_x{$bottom} = (x_b - x_a) / (bottom_b - bottom_a)
  print lsb_n{$bottom} lsb_x{$bottom}
  let index = index + 1
end
foreach channel 1 2 3
  let start = 60n + 20 * slot + 20n + ($channel - 1) * 140n
  let index = 0
  foreach bottom 0 5 1 6 2 7 3 8 4 9
    let before = start + index * slot
    let after = before + slot
    meas tran pn_a find pn at=$&before
    meas tran pn_b find pn at=$&after
    meas tran bottom_a find v(c{$channel}b{$bottom}) at=$&before
    meas tran bottom_b find v(c{$channel}b{$bottom}) at=$&after
    let chan{$channel}_{$bottom} = (pn_b - pn_a) / (bottom_b - bottom_a)
    print chan{$channel}_{$bottom}
    let index = index + 1
  end
end
.endc
.end
