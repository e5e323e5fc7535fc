Ancad bad_input: channels 0 and 3 driven 100 mV beyond the input range, and their neighbours
.include ../cells/ancad_top.spice
.include ../cells/ancad_core.spice
.include top.inc
.include ctrl.inc
.include test_pins_low.inc

* clock n rises at 50 ns + n * 62.5 ns; conversions of channels 0, 1, 3 and 2 start at rises 8,
* 24, 40 and 56, so channels 1 and 2 each follow a clipped conversion. The first 500 ns let the
* held nodes settle from the operating point, as in conv.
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

* channel 0 100 mV below VSS, channel 3 100 mV above VREF, the others at codes 341 and 682
Vin0 vin0_source 0 -0.1
Vin1 vin1_source 0 {341.5*lsb}
Vin2 vin2_source 0 {682.5*lsb}
Vin3 vin3_source 0 {vref+0.1}
Rin0 vin0_source vin0 1k
Rin1 vin1_source vin1 1k
Rin2 vin2_source vin2 1k
Rin3 vin3_source vin3 1k

* clock and controls through 100 Ohm with 1 ns edges; CH runs 0, 1, 3, 2
Vclk clk_source 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tclk/2-1n} {tclk})
Ven en_source 0 pwl(0 0 20n 0 21n {vdd})
Vsoc soc_source 0 pwl(0 0 {t0+7.5*tclk} 0 {t0+7.5*tclk+1n} {vdd})
Vch0 ch0_source 0 pwl(0 0 1000n 0 1001n {vdd} 3000n {vdd} 3001n 0)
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

* gate to input of channel 0's sampling NMOS
Bvgs vgs0 0 V = v(xtop.stg0_on) - v(vin0)

.ic v(xtop.xcore.t0)={vref} v(xtop.t1)={vref} v(xtop.t2)={vref} v(xtop.t3)={vref}
.ic v(xtop.xcore.p)={vref} v(xtop.xcore.n)={vref} v(xtop.xcore.np)={vref} v(xtop.xcore.x)={vref}
.tran 0.1n {t0+68*tclk+25n} 0 0.15n

* DONE low a quarter clock before rises 20, 36, 52 and 68 and high after them proves that
* each code was published by its own conversion
.meas tran code_low find v(code) at={t0+20*tclk+15n}
.meas tran code_ch1 find v(code) at={t0+36*tclk+15n}
.meas tran code_high find v(code) at={t0+52*tclk+15n}
.meas tran code_ch2 find v(code) at={t0+68*tclk+15n}
.meas tran done_before0 find v(d_done) at={t0+19.75*tclk}
.meas tran done_before1 find v(d_done) at={t0+35.75*tclk}
.meas tran done_before2 find v(d_done) at={t0+51.75*tclk}
.meas tran done_before3 find v(d_done) at={t0+67.75*tclk}
.meas tran done_after0 find v(d_done) at={t0+20*tclk+15n}
.meas tran done_after1 find v(d_done) at={t0+36*tclk+15n}
.meas tran done_after2 find v(d_done) at={t0+52*tclk+15n}
.meas tran done_after3 find v(d_done) at={t0+68*tclk+15n}

* highest voltage across a device, as in conv, and channel 0's sampling NMOS
.meas tran vdd_level find v(vdd) at=10n
.meas tran vgs_peak max v(vgs0) from={t0+7*tclk}
.include terminals.inc
.save v(code) v(d_done) v(vgs0)
.end
