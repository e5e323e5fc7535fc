Ancad wake_vgb: a wake that finds VGB away from its rest level when EN rises
.include ../cells/ancad_top.spice
.include ../cells/ancad_core.spice
.include top.inc
.include ctrl.inc
.include test_pins_low.inc

* EN rises 1 ns after time 0 with VGB at vgb_start, the level a leak or a lost kick could leave
* it at. The refresh switch holds VGB at VREF until the first falling clock edge, and the clock
* starts at 300 ns, after the held nodes have settled from the operating point (X, behind PREX,
* takes longest). Channel 0 (code 3) samples at rise 0 and is kicked at fall 0.
.param tclk=62.5n
.param t0=300n
.param lsb={vref/1024}
.param watch_from=1n
.param vgb_start={vref}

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
Ven en_source 0 pwl(0 0 1n 0 2n {vdd})
Vsoc soc_source 0 pwl(0 0 1n 0 2n {vdd})
Vch ch_source 0 0
Rclk clk_source clk 100
Ren en_source en 100
Rsoc soc_source soc 100
Rch0 ch_source ch0 100
Rch1 ch_source ch1 100

Vhalf half 0 {vdd/2}

Bcode code 0 V = u(v(d_dout0)-vdd/2) + 2*u(v(d_dout1)-vdd/2) + 4*u(v(d_dout2)-vdd/2)
+ + 8*u(v(d_dout3)-vdd/2) + 16*u(v(d_dout4)-vdd/2) + 32*u(v(d_dout5)-vdd/2)
+ + 64*u(v(d_dout6)-vdd/2) + 128*u(v(d_dout7)-vdd/2) + 256*u(v(d_dout8)-vdd/2)
+ + 512*u(v(d_dout9)-vdd/2)

.ic v(xtop.vgb)={vgb_start}
* The controller's idle outputs reach the switches only after time 0, so the operating point
* sees every precharge switch open. Start the held nodes at VREF, as idle holds them.
.ic v(xtop.xcore.t0)={vref} v(xtop.t1)={vref} v(xtop.t2)={vref} v(xtop.t3)={vref}
.ic v(xtop.xcore.p)={vref} v(xtop.xcore.n)={vref} v(xtop.xcore.np)={vref} v(xtop.xcore.x)={vref}
.tran 0.1n {t0+12*tclk+20n} 0 0.15n

.meas tran vgb_en find v(xtop.vgb) when v(en)=v(half) rise=1
.meas tran vgb_hold1 find v(xtop.vgb) when v(xtop.pre_n)=v(half) rise=1
.meas tran code_a find v(code) at={t0+12*tclk+15n}

.include terminals.inc
.save v(code) v(en) v(half) v(xtop.pre_n)
.end
