Ancad agree: four channels off code centres, converted in turn, against the model
.include ../cells/ancad_top.spice
.include ../cells/ancad_core.spice
.include top.inc
.include ctrl.inc
.include test_pins_low.inc

* clock n rises at 50 ns + n * 62.5 ns. The first 500 ns let the held nodes settle from the
* operating point. SOC rises after rise 13, after the idle kick at fall 12, so the conversions
* sample at rises 14, 30, 46 and 62 in the usual steady state.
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

* Inputs 0.3 LSB from a transition, through 1 kOhm: near zero (T(2)), at the major carry
* (T(512)), at a carry between the arrays (T(352), 32m with m = 11) and near full scale (T(1022)).
* The levels are printed so that the model converts exactly these.
.param level0={2.3*lsb}
.param level1={511.7*lsb}
.param level2={352.3*lsb}
.param level3={1021.7*lsb}
Vin0 vin0_source 0 {level0}
Vin1 vin1_source 0 {level1}
Vin2 vin2_source 0 {level2}
Vin3 vin3_source 0 {level3}
Rin0 vin0_source vin0 1k
Rin1 vin1_source vin1 1k
Rin2 vin2_source vin2 1k
Rin3 vin3_source vin3 1k

* clock and controls through 100 Ohm with 1 ns edges
Vclk clk_source 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tclk/2-1n} {tclk})
Ven en_source 0 pwl(0 0 20n 0 21n {vdd})
Vsoc soc_source 0 pwl(0 0 {t0+13*tclk+2n} 0 {t0+13*tclk+3n} {vdd})
Vch0 ch0_source 0 pwl(0 0 1400n 0 1401n {vdd} 2400n {vdd} 2401n 0 3400n 0 3401n {vdd})
Vch1 ch1_source 0 pwl(0 0 2400n 0 2401n {vdd})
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
.tran 0.1n {t0+74*tclk+25n} 0 0.15n
* DONE rises at rise 12 of each conversion: rises 26, 42, 58 and 74
.meas tran code0 find v(code) at={t0+26*tclk+15n}
.meas tran code1 find v(code) at={t0+42*tclk+15n}
.meas tran code2 find v(code) at={t0+58*tclk+15n}
.meas tran code3 find v(code) at={t0+74*tclk+15n}
.meas tran vin0_level find v(vin0_source) at=10n
.meas tran vin1_level find v(vin1_source) at=10n
.meas tran vin2_level find v(vin2_source) at=10n
.meas tran vin3_level find v(vin3_source) at=10n
.meas tran vref_level find v(vref_source) at=10n
.save v(code)
.end
