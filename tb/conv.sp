Ancad conv: four channels at code-centre levels, converted in turn
.include ../cells/ancad_top.spice
.include ../cells/ancad_core.spice
.include top.inc
.include ctrl.inc
.include test_pins_low.inc

* clock n rises at 50 ns + n * 62.5 ns. The first 500 ns let the held nodes settle from the
* operating point, which the controller's outputs reach only after time 0 (X, behind PREX, takes
* longest). Idle, VGB is refreshed from rise 12, and SOC rises 2 ns after that rise, so the first
* conversion samples at rise 13, where a kick at fall 12 would come 31 ns before it. The
* others follow back to back at rises 29, 45 and 61.
.param tclk=62.5n
.param t0=50n
.param lsb={vref/1024}
.param watch_from={t0+12*tclk}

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
Vsoc soc_source 0 pwl(0 0 {t0+12*tclk+2n} 0 {t0+12*tclk+3n} {vdd})
Vch0 ch0_source 0 pwl(0 0 1300n 0 1301n {vdd} 2300n {vdd} 2301n 0 3300n 0 3301n {vdd})
Vch1 ch1_source 0 pwl(0 0 2300n 0 2301n {vdd})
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
.tran 0.1n {t0+73*tclk+25n} 0 0.15n
* DONE rises at rise 12 of each conversion: rises 25, 41, 57 and 73
.meas tran code0 find v(code) at={t0+25*tclk+15n}
.meas tran code1 find v(code) at={t0+41*tclk+15n}
.meas tran code2 find v(code) at={t0+57*tclk+15n}
.meas tran code3 find v(code) at={t0+73*tclk+15n}

* VREF around the hold of the second conversion (the precharge gates cross VDD/2 about
* 2 ns after rise 29), from that rise to 6 ns after it, against VREF 1 ns before the rise
.param vref_from={t0+29*tclk}
.param vref_to={t0+29*tclk+6n}
Vhalf half 0 {vdd/2}
.meas tran t_hold when v(xtop.pre_n)=v(half) rise=1 td={vref_from-10n}
.meas tran vref_before find v(vref) at={vref_from-1n}
.meas tran vref_high max v(vref) from={vref_from} to={vref_to}
.meas tran vref_low min v(vref) from={vref_from} to={vref_to}
.meas tran vref_from param='vref_from'
.meas tran vref_to param='vref_to'

* Lowest VGB against the highest node behind a PMOS whose off-gate is at VGB, over each
* conversion from its range shift (clock 1) to 15 ns after its clock 12, past its last decision
.meas tran vgb_low1 min v(xtop.vgb) from={t0+14*tclk} to={t0+25*tclk+15n}
.meas tran node_high1 max par('max(max(max(v(xtop.xcore.p), v(xtop.xcore.n)), max(v(xtop.xcore.np), v(xtop.xcore.x))), max(max(v(xtop.xcore.t0), v(xtop.t1)), max(v(xtop.t2), v(xtop.t3))))')
+ from={t0+14*tclk} to={t0+25*tclk+15n}
.meas tran vgb_low2 min v(xtop.vgb) from={t0+30*tclk} to={t0+41*tclk+15n}
.meas tran node_high2 max par('max(max(max(v(xtop.xcore.p), v(xtop.xcore.n)), max(v(xtop.xcore.np), v(xtop.xcore.x))), max(max(v(xtop.xcore.t0), v(xtop.t1)), max(v(xtop.t2), v(xtop.t3))))')
+ from={t0+30*tclk} to={t0+41*tclk+15n}
.meas tran vgb_low3 min v(xtop.vgb) from={t0+46*tclk} to={t0+57*tclk+15n}
.meas tran node_high3 max par('max(max(max(v(xtop.xcore.p), v(xtop.xcore.n)), max(v(xtop.xcore.np), v(xtop.xcore.x))), max(max(v(xtop.xcore.t0), v(xtop.t1)), max(v(xtop.t2), v(xtop.t3))))')
+ from={t0+46*tclk} to={t0+57*tclk+15n}
.meas tran vgb_low4 min v(xtop.vgb) from={t0+62*tclk} to={t0+73*tclk+15n}
.meas tran node_high4 max par('max(max(max(v(xtop.xcore.p), v(xtop.xcore.n)), max(v(xtop.xcore.np), v(xtop.xcore.x))), max(max(v(xtop.xcore.t0), v(xtop.t1)), max(v(xtop.t2), v(xtop.t3))))')
+ from={t0+62*tclk} to={t0+73*tclk+15n}

.include terminals.inc
.save v(code) v(half) v(xtop.pre_n) v(xtop.xcore.n) v(xtop.xcore.np) v(xtop.xcore.x)
.end
