* comparator: dynamic preamplifier with a capacitor tail, then a StrongARM latch

.subckt comparator INP INN CLK DP DN VDD VSS
* clock inverter
* CLKB resets the tail cap while CLK is low.
xic1p clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xic1n clkb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* latch clock delay
* Three more inverters make CLKL, so the preamplifier integrates before the latch starts. The
* long NMOS of the first two set the delay.
xd1p d1 clkb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1n d1 clkb VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2p d2 d1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2n d2 d1 VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3p clkl d2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3n clkl d2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preamplifier input pair
* Each side is two equal devices, drawn as a common-centroid quad.
xpa1 op INP s VSS sg13_lv_nmos w=5u l=0.52u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpa2 op INP s VSS sg13_lv_nmos w=5u l=0.52u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpb1 on INN s VSS sg13_lv_nmos w=5u l=0.52u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpb2 on INN s VSS sg13_lv_nmos w=5u l=0.52u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* preamplifier tail
* The pair discharges the outputs into CT until S rises far enough to turn it off, so the charge
* taken from the outputs is set by the tail cap.
xpt s CLK ct VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xpr ct clkb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcta ct VSS cap_cmim w=5u l=5u
xctb ct VSS cap_cmim w=5u l=5u

* preamplifier outputs, precharged to VDD while CLK is low
xpop op CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpon on CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcop op VSS cap_cmim w=5u l=5u
xcon on VSS cap_cmim w=5u l=5u

* latch tail, clocked by CLKL
xm0 tail clkl VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch input pair, crossed: ON drives the X side
* 10u x 0.52u each, as before the preamplifier
xm1 x on tail VSS sg13_lv_nmos w=10u l=0.52u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2 y op tail VSS sg13_lv_nmos w=10u l=0.52u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* integration capacitors
* Smaller than without the preamplifier, whose gain now sets how far the latch's offset reaches
* the input.
xcx x VSS cap_cmim w=4u l=4u
xcy y VSS cap_cmim w=4u l=4u

* cross-coupled NMOS
* 4u x 0.4u in two fingers. At 2u x 0.13u their mismatch dominated the offset without a
* preamplifier, 15 LSB sigma at ss_cold.
xm3 DP DN x VSS sg13_lv_nmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u
xm4 DN DP y VSS sg13_lv_nmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u

* cross-coupled PMOS, sized like the NMOS for the same reason
xm5 DP DN VDD VDD sg13_lv_pmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u
xm6 DN DP VDD VDD sg13_lv_pmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u

* reset to VDD while CLKL is low
* X and Y are reset too, so that no charge from the last decision is left on them.
xm7 DP clkl VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 DN clkl VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 x clkl VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 y clkl VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator
