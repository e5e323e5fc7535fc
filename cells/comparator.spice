* comparator: dynamic preamplifier with a capacitor tail, then a StrongARM latch

.subckt comparator INP INN CLK DP DN VDD VSS
* preamplifier input pair
* Two 5u x 0.5u halves a side, 5 um2 a side as the old pair, for a common-centroid quad
xpa1 op INP s VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpa2 op INP s VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpb1 on INN s VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xpb2 on INN s VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* tail switch and tail capacitor
* CT fills until the pair's own VGS stops it, which bounds the fall of OP and ON. The switch
* is long and narrow so that it limits the first current, which keeps the pair out of strong
* inversion, where its gm/Id is poor. CT is sized for ff_hot_low, where S sits highest: a
* larger CT puts the pair in triode there before the latch has decided, and the gain then
* moves with the common mode.
xtail s CLK ct VSS sg13_lv_nmos w=0.3u l=1u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xct1 ct VSS cap_cmim w=6.5u l=6.5u
xct2 ct VSS cap_cmim w=6.5u l=6.5u

* CT reset while CLK is low
* Small and driven by its own inverter, so that it overlaps the tail switch for only an
* inverter delay after CLK rises.
xclkn_p clk_n CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xclkn_n clk_n CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xreset ct clk_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* preamplifier outputs, precharged to VDD while CLK is low
xprea op CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpreb on CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output capacitors, about 100 fF each
* The latch's input pair pulls OP and ON down through its gate capacitance when its tail
* switches on. With the gates alone on OP and ON that kick put the preamplifier in triode and
* its gain moved by 40 % over +/-30 mV of common mode.
xcoa op VSS cap_cmim w=8u l=8u
xcob on VSS cap_cmim w=8u l=8u

* latch clock, CLK delayed by about 3.6 ns at ss_cold
* One slow fall, a long NMOS on a small cap, then a driver whose NMOS is weak. Its PMOS turns
* on while LATE falls, and the weak NMOS keeps the crowbar current small over that slow edge.
* CLK's fall passes through fast PMOS first, so the latch resets soon after it.
xdelay_p late CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdelay_n late CLK VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcdelay late VSS cap_cmim w=3u l=3u
xdrive_p clk_latch late VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xdrive_n clk_latch late VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u

* latch tail
* Long and narrow so that it sets the current and the input pair stays near weak inversion,
* where gm/Id is highest. A smaller current leaves the noise alone (T_int grows as gm falls),
* but costs decision time.
xm0 tail clk_latch VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch input pair, the preamplifier's outputs crossed over
* OP falls faster for INP above INN, so ON drives the X side and DP still falls for a 1.
xm1 x on tail VSS sg13_lv_nmos w=10u l=0.52u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2 y op tail VSS sg13_lv_nmos w=10u l=0.52u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u

* cross-coupled NMOS
* 4u x 0.4u in two fingers. At 2u x 0.13u their mismatch dominated the offset, 15 LSB sigma at
* ss_cold, and its change with common mode reached 35 LSB at 3 sigma.
xm3 DP DN x VSS sg13_lv_nmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u
xm4 DN DP y VSS sg13_lv_nmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u

* cross-coupled PMOS, sized like the NMOS for the same reason
xm5 DP DN VDD VDD sg13_lv_pmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u
xm6 DN DP VDD VDD sg13_lv_pmos w=4u l=0.4u ng=2 as=1.44p ad=0.76p ps=7.36u pd=4.76u

* reset to VDD while the latch clock is low
* X and Y are reset too, so that no charge from the last decision is left on them.
xm7 DP clk_latch VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm8 DN clk_latch VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm9 x clk_latch VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm10 y clk_latch VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends comparator
