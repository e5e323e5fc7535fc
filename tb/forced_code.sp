Ancad forced_code: CMPO of forced frames at FCODE 511 and 512 around an input inside code 511
.include ../cells/ancad_top.spice
.include ../cells/ancad_core.spice
.include top.inc
.include ctrl.inc

* clock n rises at 50 ns + n * 62.5 ns, with the first 500 ns to settle as in conv. TM is high
* throughout. SOC rises after rise 12, so frame A samples channel 0 at rise 13 with FCODE 511,
* and falls again after rise 13, so the frame holds at phase 10. SOC is back after rise 27, which
* makes rise 28 frame A's last decision, and stays high until frame B samples at rise 33 with
* FCODE 512, set after rise 30. Frame B ends the same way at rise 48. Each frame decides at 14
* rises (15 to 28 and 35 to 48), and CMPO holds each decision from the fall after it for a clock.
.param tclk=62.5n
.param t0=50n
.param lsb={vref/1024}
.param decisions=14

* supplies through 0.5 Ohm of package and bond wire
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 0.5
Vddd vddd_source 0 {vdd}
Rddd vddd_source vddd 0.5
Vref vref_source 0 {vref}
Rref vref_source vref 100

* Code 511 of the extracted core at tt runs from about 511.04 to 511.80 LSB: P - N before the
* frames' decisions read -0.53 mV at 511 and +0.12 mV at 512 with the input at 511.82 LSB, one
* LSB is 0.855 mV at P (g 0.875 in comp_offset at tt) and comp_offset is 0.156 LSB. Channel 0
* sits in the middle of the code, and the others at code centres.
Vin0 vin0_source 0 {511.45*lsb}
Vin1 vin1_source 0 {341.5*lsb}
Vin2 vin2_source 0 {682.5*lsb}
Vin3 vin3_source 0 {1020.5*lsb}
Rin0 vin0_source vin0 1k
Rin1 vin1_source vin1 1k
Rin2 vin2_source vin2 1k
Rin3 vin3_source vin3 1k

* clock and controls through 100 Ohm with 1 ns edges; CH stays at channel 0
Vclk clk_source 0 pulse(0 {vdd} {t0-0.5n} 1n 1n {tclk/2-1n} {tclk})
Ven en_source 0 pwl(0 0 20n 0 21n {vdd})
Vsoc soc_source 0 pwl(0 0 {t0+12*tclk+2n} 0 {t0+12*tclk+3n} {vdd} {t0+13*tclk+2n} {vdd}
+ {t0+13*tclk+3n} 0 {t0+27*tclk+2n} 0 {t0+27*tclk+3n} {vdd} {t0+33*tclk+2n} {vdd}
+ {t0+33*tclk+3n} 0 {t0+47*tclk+2n} 0 {t0+47*tclk+3n} {vdd})
Vch0 ch0_source 0 0
Vch1 ch1_source 0 0
Vtm tm_source 0 pwl(0 0 20n 0 21n {vdd})
Rclk clk_source clk 100
Ren en_source en 100
Rsoc soc_source soc 100
Rch0 ch0_source ch0 100
Rch1 ch1_source ch1 100
Rtm tm_source tm 100

* FCODE 511, then 512 from rise 30
.param tcode={t0+30*tclk+2n}
Vfcode0 fcode0_source 0 pwl(0 0 20n 0 21n {vdd} {tcode} {vdd} {tcode+1n} 0)
Vfcode1 fcode1_source 0 pwl(0 0 20n 0 21n {vdd} {tcode} {vdd} {tcode+1n} 0)
Vfcode2 fcode2_source 0 pwl(0 0 20n 0 21n {vdd} {tcode} {vdd} {tcode+1n} 0)
Vfcode3 fcode3_source 0 pwl(0 0 20n 0 21n {vdd} {tcode} {vdd} {tcode+1n} 0)
Vfcode4 fcode4_source 0 pwl(0 0 20n 0 21n {vdd} {tcode} {vdd} {tcode+1n} 0)
Vfcode5 fcode5_source 0 pwl(0 0 20n 0 21n {vdd} {tcode} {vdd} {tcode+1n} 0)
Vfcode6 fcode6_source 0 pwl(0 0 20n 0 21n {vdd} {tcode} {vdd} {tcode+1n} 0)
Vfcode7 fcode7_source 0 pwl(0 0 20n 0 21n {vdd} {tcode} {vdd} {tcode+1n} 0)
Vfcode8 fcode8_source 0 pwl(0 0 20n 0 21n {vdd} {tcode} {vdd} {tcode+1n} 0)
Vfcode9 fcode9_source 0 pwl(0 0 {tcode} 0 {tcode+1n} {vdd})
Rfcode0 fcode0_source fcode0 100
Rfcode1 fcode1_source fcode1 100
Rfcode2 fcode2_source fcode2 100
Rfcode3 fcode3_source fcode3 100
Rfcode4 fcode4_source fcode4 100
Rfcode5 fcode5_source fcode5 100
Rfcode6 fcode6_source fcode6 100
Rfcode7 fcode7_source fcode7 100
Rfcode8 fcode8_source fcode8 100
Rfcode9 fcode9_source fcode9 100

* The controller's idle outputs reach the switches only after time 0, so the operating point
* sees every precharge switch open. Start the held nodes at VREF, as idle holds them.
.ic v(xtop.xcore.t0)={vref} v(xtop.t1)={vref} v(xtop.t2)={vref} v(xtop.t3)={vref}
.ic v(xtop.xcore.p)={vref} v(xtop.xcore.n)={vref} v(xtop.xcore.np)={vref} v(xtop.xcore.x)={vref}
.tran 0.1n {t0+49.5*tclk+5n} 0 0.15n

* ones of each frame: CMPO integrated over its 14 decisions, one clock each
.meas tran cmpo_a integ v(d_cmpo) from={t0+15.5*tclk} to={t0+29.5*tclk}
.meas tran cmpo_b integ v(d_cmpo) from={t0+35.5*tclk} to={t0+49.5*tclk}
.meas tran ones_511 param='floor(cmpo_a/(vdd*tclk) + 0.5)'
.meas tran ones_512 param='floor(cmpo_b/(vdd*tclk) + 0.5)'

* The input lies above transition 511 and below 512, so every decision should be 0 at 511 and 1 at 512.
.meas tran flip param='(ones_511 < decisions/2 && ones_512 > decisions/2) ? 1 : 0'

* first decision of each frame, 31 ns after all of its capacitors moved at once
.meas tran first_511 find v(d_cmpo) at={t0+16*tclk}
.meas tran first_512 find v(d_cmpo) at={t0+36*tclk}

* P - N just before the first and the last decision of each frame
.meas tran pn_511_first find par('v(xtop.xcore.p)-v(xtop.xcore.n)') at={t0+15*tclk-1n}
.meas tran pn_511_last find par('v(xtop.xcore.p)-v(xtop.xcore.n)') at={t0+28*tclk-1n}
.meas tran pn_512_first find par('v(xtop.xcore.p)-v(xtop.xcore.n)') at={t0+35*tclk-1n}
.meas tran pn_512_last find par('v(xtop.xcore.p)-v(xtop.xcore.n)') at={t0+48*tclk-1n}

.save v(d_cmpo) v(xtop.xcore.p) v(xtop.xcore.n)
.end
