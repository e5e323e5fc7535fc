Ancad conv: four channels at code-centre levels, converted in turn
.include ../cells/ancad_top.spice
.include ../cells/ancad_core.spice
.include top.inc
.include ctrl.inc

* clock n rises at 50 ns + n * 62.5 ns; conversions start at rises 8, 24, 40 and 56. The
* first 500 ns let the held nodes settle from the operating point, which the controller's
* outputs reach only after time 0 (X, behind PREX, takes longest).
.param tclk=62.5n
.param t0=50n
.param lsb={vref/1024}

* supplies through 0.5 Ohm of package and bond wire
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vddd vddd_source 0 {vdd}
Rddd vddd_source vddd 0.5
Vref vref_source 0 {vref}
Rref vref_source vref 100

* inputs at the centres of codes 3, 341, 682 and 1020, through 1 kOhm
Vin0 vin0_source 0 {3.5*lsb}
Vin1 vin1_source 0 {341.5*lsb}
Vin2 vin2_source 0 {682.5*lsb}
Vin3 vin3_source 0 {1020.5*lsb}
Rin0 vin0_source vin0 1k
Rin1 vin1_source vin1 1k
Rin2 vin2_source vin2 1k
Rin3 vin3_source vin3 1k

* clock and controls through 100 Ohm with 1 ns edges
Vclk clk_source 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tclk/2-1n} {tclk})
Ven en_source 0 pwl(0 0 20n 0 21n {vdd})
Vsoc soc_source 0 pwl(0 0 {t0+7.5*tclk} 0 {t0+7.5*tclk+1n} {vdd})
Vch0 ch0_source 0 pwl(0 0 1000n 0 1001n {vdd} 2000n {vdd} 2001n 0 3000n 0 3001n {vdd})
Vch1 ch1_source 0 pwl(0 0 2000n 0 2001n {vdd})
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
.tran 0.1n {t0+68*tclk+25n}
* DONE rises at rise 12 of each conversion: rises 20, 36, 52 and 68
.meas tran code0 find v(code) at={t0+20*tclk+15n}
.meas tran code1 find v(code) at={t0+36*tclk+15n}
.meas tran code2 find v(code) at={t0+52*tclk+15n}
.meas tran code3 find v(code) at={t0+68*tclk+15n}

* VGB edges while P and N are held: refresh at rise 13, kick at fall 13 of each conversion
.meas tran p_before find v(xtop.xcore.p) at={t0+21*tclk-8n}
.meas tran n_before find v(xtop.xcore.n) at={t0+21*tclk-8n}
.meas tran p_after find v(xtop.xcore.p) at={t0+21.5*tclk+25n}
.meas tran n_after find v(xtop.xcore.n) at={t0+21.5*tclk+25n}
* VREF at the hold instant of the second conversion against 30 ns earlier
.meas tran vref_hold find v(vref) at={t0+24*tclk}
.meas tran vref_early find v(vref) at={t0+24*tclk-30n}

* highest voltage across a device: VGB to VSS, P to VSS, and the LSB bottoms' excursions
* below VSS and above VREF, where they follow X's steps until their drivers catch up
.meas tran vdd_level find v(vdd) at=10n
.meas tran vgb_peak max v(xtop.vgb) from={t0+7*tclk}
.meas tran p_peak max v(xtop.xcore.p) from={t0+7*tclk}
.meas tran xb_low min v(xtop.xb4) from={t0+7*tclk}
.meas tran xb_high max v(xtop.xb9) from={t0+7*tclk}

.save v(vdd) v(xtop.vgb) v(xtop.xcore.p) v(xtop.xb4) v(xtop.xb9) v(code) v(vref) v(xtop.xcore.p) v(xtop.xcore.n)
.end
