Ancad wake: the first conversion after EN rises, with EN rising in either half of the clock
.include ../cells/ancad_top.spice
.include ../cells/ancad_core.spice
.include top.inc
.include ctrl.inc
.include test_pins_low.inc

* Clock n rises at 50 ns + n * 62.5 ns, and SOC stays high. Wake A: EN rises just after fall 9,
* channel 0 (code 3) samples at rise 10 with VGB at VREF and is kicked at fall 10 while P, N and
* the tops float. The same input converts again from rise 26, kicked before its hold. EN falls
* after fall 38. Wake B: EN rises 10 ns after rise 41, while CLK is high, so the kick at fall 41
* comes 31 ns before channel 3 (code 1020) samples at rise 42. The first 560 ns let the held
* nodes settle from the operating point.
.param tclk=62.5n
.param t0=50n
.param lsb={vref/1024}
.param watch_from={t0+7*tclk}

* supplies through 0.5 Ohm of package and bond wire
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vddd vddd_source 0 {vdd}
Rddd vddd_source vddd 0.5
Vref vref_source 0 {vref}
Rref vref_source vref 100

Vin0 vin0_source 0 {3.5*lsb}
Vin1 vin1_source 0 {341.5*lsb}
Vin2 vin2_source 0 {682.5*lsb}
Vin3 vin3_source 0 {1020.5*lsb}
Rin0 vin0_source vin0 1k
Rin1 vin1_source vin1 1k
Rin2 vin2_source vin2 1k
Rin3 vin3_source vin3 1k

Vclk clk_source 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tclk/2-1n} {tclk})
Ven en_source 0 pwl(0 0 {t0+9.5*tclk} 0 {t0+9.5*tclk+1n} {vdd} {t0+38.5*tclk} {vdd} {t0+38.5*tclk+1n} 0
+ {t0+41*tclk+10n} 0 {t0+41*tclk+11n} {vdd})
Vsoc soc_source 0 pwl(0 0 10n 0 11n {vdd})
Vch ch_source 0 pwl(0 0 {t0+30.5*tclk} 0 {t0+30.5*tclk+1n} {vdd})
Rclk clk_source clk 100
Ren en_source en 100
Rsoc soc_source soc 100
Rch0 ch_source ch0 100
Rch1 ch_source ch1 100

* bench reference level for edge times
Vhalf half 0 {vdd/2}

Bcode code 0 V = u(v(d_dout0)-vdd/2) + 2*u(v(d_dout1)-vdd/2) + 4*u(v(d_dout2)-vdd/2)
+ + 8*u(v(d_dout3)-vdd/2) + 16*u(v(d_dout4)-vdd/2) + 32*u(v(d_dout5)-vdd/2)
+ + 64*u(v(d_dout6)-vdd/2) + 128*u(v(d_dout7)-vdd/2) + 256*u(v(d_dout8)-vdd/2)
+ + 512*u(v(d_dout9)-vdd/2)

* The controller's idle outputs reach the switches only after time 0, so the operating point
* sees every precharge switch open. Start the held nodes at VREF, as idle holds them.
.ic v(xtop.xcore.t0)={vref} v(xtop.t1)={vref} v(xtop.t2)={vref} v(xtop.t3)={vref}
.ic v(xtop.xcore.p)={vref} v(xtop.xcore.n)={vref} v(xtop.xcore.np)={vref} v(xtop.xcore.x)={vref}
.tran 0.1n {t0+54*tclk+20n} 0 0.15n

* EN edges and the hold edges of the two wakes (the top switch's gate leaving 0 V)
.meas tran t_en1 when v(en)=v(half) rise=1
.meas tran t_en2 when v(en)=v(half) rise=2
.meas tran t_hold1 when v(xtop.pre_n)=v(half) rise=1
.meas tran t_hold2 when v(xtop.pre_n)=v(half) rise=3
.meas tran vgb_hold1 find v(xtop.vgb) when v(xtop.pre_n)=v(half) rise=1
.meas tran vgb_hold2 find v(xtop.vgb) when v(xtop.pre_n)=v(half) rise=3

* DONE of wake A, of its repeat and of wake B: rises 22, 38 and 54
.meas tran code_a find v(code) at={t0+22*tclk+15n}
.meas tran code_again find v(code) at={t0+38*tclk+15n}
.meas tran code_b find v(code) at={t0+54*tclk+15n}

* P - N before the last decision of wake A and of its repeat. With the same code the DAC is in
* the same state there, so the difference is what the sample itself differs by.
.meas tran pn_first find par('v(xtop.xcore.p)-v(xtop.xcore.n)') at={t0+21*tclk-1n}
.meas tran pn_again find par('v(xtop.xcore.p)-v(xtop.xcore.n)') at={t0+37*tclk-1n}

* P - N before decisions c4 and c5 of the same two conversions, 32 LSB apart, for one LSB at P
.meas tran pn4_first find par('v(xtop.xcore.p)-v(xtop.xcore.n)') at={t0+15*tclk-1n}
.meas tran pn5_first find par('v(xtop.xcore.p)-v(xtop.xcore.n)') at={t0+16*tclk-1n}
.meas tran pn4_again find par('v(xtop.xcore.p)-v(xtop.xcore.n)') at={t0+31*tclk-1n}
.meas tran pn5_again find par('v(xtop.xcore.p)-v(xtop.xcore.n)') at={t0+32*tclk-1n}

* Lowest VGB against the highest node behind a PMOS whose off-gate is at VGB, over each
* conversion from its range shift (clock 1) to 15 ns after its clock 12, past its last decision
.meas tran vgb_low1 min v(xtop.vgb) from={t0+11*tclk} to={t0+22*tclk+15n}
.meas tran node_high1 max par('max(max(max(v(xtop.xcore.p), v(xtop.xcore.n)), max(v(xtop.xcore.np), v(xtop.xcore.x))), max(max(v(xtop.xcore.t0), v(xtop.t1)), max(v(xtop.t2), v(xtop.t3))))')
+ from={t0+11*tclk} to={t0+22*tclk+15n}
.meas tran vgb_low2 min v(xtop.vgb) from={t0+27*tclk} to={t0+38*tclk+15n}
.meas tran node_high2 max par('max(max(max(v(xtop.xcore.p), v(xtop.xcore.n)), max(v(xtop.xcore.np), v(xtop.xcore.x))), max(max(v(xtop.xcore.t0), v(xtop.t1)), max(v(xtop.t2), v(xtop.t3))))')
+ from={t0+27*tclk} to={t0+38*tclk+15n}
.meas tran vgb_low3 min v(xtop.vgb) from={t0+43*tclk} to={t0+54*tclk+15n}
.meas tran node_high3 max par('max(max(max(v(xtop.xcore.p), v(xtop.xcore.n)), max(v(xtop.xcore.np), v(xtop.xcore.x))), max(max(v(xtop.xcore.t0), v(xtop.t1)), max(v(xtop.t2), v(xtop.t3))))')
+ from={t0+43*tclk} to={t0+54*tclk+15n}

.include terminals.inc
.save v(code) v(en) v(half) v(xtop.pre_n) v(xtop.xcore.n) v(xtop.xcore.np) v(xtop.xcore.x)
.end
