Ancad power: VDD and VREF pin power over four conversions at 1 MS/s
.include ../cells/ancad_top.spice
.include ../cells/ancad_core.spice
.include top.inc
.include ctrl.inc
.include test_pins_low.inc

* clock n rises at 50 ns + n * 62.5 ns; conversions start at rises 2, 18, 34, 50 and 66,
* and the first one is the warm-up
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

Vin0 vin0_source 0 {3.5*lsb}
Vin1 vin1_source 0 {341.5*lsb}
Vin2 vin2_source 0 {682.5*lsb}
Vin3 vin3_source 0 {1020.5*lsb}
Rin0 vin0_source vin0 1k
Rin1 vin1_source vin1 1k
Rin2 vin2_source vin2 1k
Rin3 vin3_source vin3 1k

* channels 0, 1, 2, 3, 0 in turn
Vclk clk_source 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tclk/2-1n} {tclk})
Ven en_source 0 pwl(0 0 20n 0 21n {vdd})
Vsoc soc_source 0 pwl(0 0 150n 0 151n {vdd})
Vch0 ch0_source 0 pwl(0 0 700n 0 701n {vdd} 1700n {vdd} 1701n 0 2700n 0 2701n {vdd} 3700n {vdd} 3701n 0)
Vch1 ch1_source 0 pwl(0 0 1700n 0 1701n {vdd} 3700n {vdd} 3701n 0)
Rclk clk_source clk 100
Ren en_source en 100
Rsoc soc_source soc 100
Rch0 ch0_source ch0 100
Rch1 ch1_source ch1 100

* The controller's idle outputs reach the switches only after time 0, so the operating point
* sees every precharge switch open. Start the held nodes at VREF, as idle holds them.
.ic v(xtop.xcore.t0)={vref} v(xtop.t1)={vref} v(xtop.t2)={vref} v(xtop.t3)={vref}
.ic v(xtop.xcore.p)={vref} v(xtop.xcore.n)={vref} v(xtop.xcore.np)={vref} v(xtop.xcore.x)={vref}
.tran 0.1n {t0+82*tclk} 0 0.15n
.meas tran p_vdd avg par('-v(vdd)*i(Vdd)') from={t0+18*tclk} to={t0+82*tclk}
.meas tran p_vref avg par('-v(vref)*i(Vref)') from={t0+18*tclk} to={t0+82*tclk}
* the controller's output buffers; its own logic runs in Icarus and is not counted
.meas tran p_vddd avg par('-v(vddd)*i(Vddd)') from={t0+18*tclk} to={t0+82*tclk}

.save v(vdd) v(vref) v(vddd) i(Vdd) i(Vref) i(Vddd)
.end
