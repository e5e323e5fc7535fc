* comparator: StrongARM latch, NMOS input pair

.subckt comparator INP INN CLK DP DN VDD VSS
* tail
* Long and narrow so that it sets the current and the input pair stays near weak inversion,
* where gm/Id is highest. A smaller current leaves the noise alone (T_int grows as gm falls),
* but costs decision time.
xm0 tail CLK VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* input pair
* 10u x 0.52u = 5.2 um2 each for offset, wide and short for gm/Id
xm1 x INP tail VSS sg13_lv_nmos w=10u l=0.52u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2 y INN tail VSS sg13_lv_nmos w=10u l=0.52u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* integration capacitors
* About 80 fF each. With P and N near VREF and VDD at 1.08 V the input pair has little room
* before X and Y reach the latch's threshold, so the latch's own offset reaches the input with
* a gain near one and moves with the common mode. A longer integration raises that gain: over
* six dies at ss_cold the offset's change across +/-30 mV of common mode fell from 3.6 to 1.8 LSB
* at 3 sigma, for 3.7 ns of decision and 0.07 mV rms of noise.
xcx x VSS cap_cmim w=7.2u l=7.2u
xcy y VSS cap_cmim w=7.2u l=7.2u

* cross-coupled NMOS
* 4u x 0.4u in two fingers. At 2u x 0.13u their mismatch dominated the offset, 15 LSB sigma at
* ss_cold, and its change with common mode reached 35 LSB at 3 sigma.
xm3 DP DN x VSS sg13_lv_nmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u
xm4 DN DP y VSS sg13_lv_nmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u

* cross-coupled PMOS, sized like the NMOS for the same reason
xm5 DP DN VDD VDD sg13_lv_pmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u
xm6 DN DP VDD VDD sg13_lv_pmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u

* reset to VDD while CLK is low
* X and Y are reset too, so that no charge from the last decision is left on them.
xm7 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 x CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 y CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator
