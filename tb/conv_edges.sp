Ancad conv_edges: channel 0 near full scale while the other inputs step by 1 V
.include ../cells/ancad_top.spice
.include ../cells/ancad_core.spice
.include top.inc
.include ctrl.inc
.include test_pins_low.inc

* clock n rises at 50 ns + n * 62.5 ns; the conversion starts at rise 8, after 500 ns in
* which the held nodes settle from the operating point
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

* channel 0 at the centre of code 1020; the other sources square-wave between 0 and VREF
* with 1 ns edges from just after clock 0 fall, when every STG is open, through the decisions
Vin0 vin0_source 0 {1020.5*lsb}
Vin1 vin1_source 0 pulse(0 {vref} {t0+8.5*tclk+6n} 1n 1n 60n 122n)
Vin2 vin2_source 0 pulse({vref} 0 {t0+8.5*tclk+25n} 1n 1n 45n 92n)
Vin3 vin3_source 0 pulse(0 {vref} {t0+8.5*tclk+47n} 1n 1n 28n 58n)
Rin0 vin0_source vin0 1k
Rin1 vin1_source vin1 1k
Rin2 vin2_source vin2 1k
Rin3 vin3_source vin3 1k

* clock and controls through 100 Ohm with 1 ns edges
Vclk clk_source 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tclk/2-1n} {tclk})
Ven en_source 0 pwl(0 0 20n 0 21n {vdd})
Vsoc soc_source 0 pwl(0 0 {t0+7.5*tclk} 0 {t0+7.5*tclk+1n} {vdd})
Vch0 ch0_source 0 0
Vch1 ch1_source 0 0
Rclk clk_source clk 100
Ren en_source en 100
Rsoc soc_source soc 100
Rch0 ch0_source ch0 100
Rch1 ch1_source ch1 100

* output code, read from the controller's DOUT pins
Bcode code 0 V = u(v(d_dout0)-vdd/2) + 2*u(v(d_dout1)-vdd/2) + 4*u(v(d_dout2)-vdd/2)
+ + 8*u(v(d_dout3)-vdd/2) + 16*u(v(d_dout4)-vdd/2) + 32*u(v(d_dout5)-vdd/2)
+ + 64*u(v(d_dout6)-vdd/2) + 128*u(v(d_dout7)-vdd/2) + 256*u(v(d_dout8)-vdd/2)
+ + 512*u(v(d_dout9)-vdd/2)

* The controller's idle outputs reach the switches only after time 0, so the operating point
* sees every precharge switch open. Start the held nodes at VREF, as idle holds them.
.ic v(xtop.xcore.t0)={vref} v(xtop.t1)={vref} v(xtop.t2)={vref} v(xtop.t3)={vref}
.ic v(xtop.xcore.p)={vref} v(xtop.xcore.n)={vref} v(xtop.xcore.np)={vref} v(xtop.xcore.x)={vref}
.tran 0.1n {t0+21*tclk+40n} 0 0.15n
* DONE at rise 20
.meas tran code0 find v(code) at={t0+20*tclk+15n}

* The STG close again at rise 21 (clock 13) and every bottom jumps from the level it floated at
* since clock 0 fall to its input's new level: T1 is pulled up by 1 V here and T2 down by 1 V,
* while their TPk hold them.
.include terminals.inc
.save v(code)
.end
