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
* About 20 fF each takes the noise estimate from 0.16 to 0.13 mV rms at tt (0.24 to 0.20 at
* ff_hot) for 57 fJ more per decision.
xcx x VSS cap_cmim w=3.6u l=3.6u
xcy y VSS cap_cmim w=3.6u l=3.6u

* cross-coupled NMOS
xm3 DP DN x VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm4 DN DP y VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* cross-coupled PMOS
xm5 DP DN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xm6 DN DP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reset to VDD while CLK is low
* X and Y are reset too, so that no charge from the last decision is left on them.
xm7 DP CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 DN CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 x CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 y CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator
