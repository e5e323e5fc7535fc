Ancad abort: EN drops at clock 6 of a conversion, and the next conversion after EN returns
.include ../cells/ancad_top.spice
.include ../cells/ancad_core.spice
.include top.inc
.include ctrl.inc
.include test_pins_low.inc

* clock n rises at 50 ns + n * 62.5 ns. A conversion of channel 0 starts at rise 8, EN falls 10 ns
* after its clock 6 (rise 14, while the comparator decides c5) and rises 200 ns later, and SOC held
* high starts the next conversion at rise 18, the first rise after EN. The first 500 ns let the
* held nodes settle from the operating point, as in conv.
.param tclk=62.5n
.param t0=50n
.param lsb={vref/1024}
.param watch_from={t0+7*tclk}
.param t_off={t0+14*tclk+10n}

* supplies through 0.5 Ohm of package and bond wire
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vddd vddd_source 0 {vdd}
Rddd vddd_source vddd 0.5
Vref vref_source 0 {vref}
Rref vref_source vref 100

* channel 0 at code 3, where P rises highest after the shift; the others as in conv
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
Ven en_source 0 pwl(0 0 20n 0 21n {vdd} {t_off} {vdd} {t_off+1n} 0 {t_off+200n} 0 {t_off+201n} {vdd})
Vsoc soc_source 0 pwl(0 0 {t0+7.5*tclk} 0 {t0+7.5*tclk+1n} {vdd})
Rclk clk_source clk 100
Ren en_source en 100
Rsoc soc_source soc 100
Rch0 0 ch0 100
Rch1 0 ch1 100

* output code, read from the controller's DOUT pins
Bcode code 0 V = u(v(d_dout0)-vdd/2) + 2*u(v(d_dout1)-vdd/2) + 4*u(v(d_dout2)-vdd/2)
+ + 8*u(v(d_dout3)-vdd/2) + 16*u(v(d_dout4)-vdd/2) + 32*u(v(d_dout5)-vdd/2)
+ + 64*u(v(d_dout6)-vdd/2) + 128*u(v(d_dout7)-vdd/2) + 256*u(v(d_dout8)-vdd/2)
+ + 512*u(v(d_dout9)-vdd/2)

.ic v(xtop.xcore.t0)={vref} v(xtop.t1)={vref} v(xtop.t2)={vref} v(xtop.t3)={vref}
.ic v(xtop.xcore.p)={vref} v(xtop.xcore.n)={vref} v(xtop.xcore.np)={vref} v(xtop.xcore.x)={vref}
.tran 0.1n {t0+30*tclk+25n} 0 0.15n

* DONE of the conversion after the abort rises at rise 30, and was low a quarter clock before
.meas tran code_next find v(code) at={t0+30*tclk+15n}
.meas tran done_before find v(d_done) at={t0+29.75*tclk}
.meas tran done_after find v(d_done) at={t0+30*tclk+15n}

* highest voltage across a device, as in conv
.meas tran vdd_level find v(vdd) at=10n
.include terminals.inc
.save v(code) v(d_done) v(en)
.end
