* clock_gate: CLKC = CLK and EN

.subckt clock_gate CLK EN CLKC VDD VSS
* NAND2
* CLK takes the NMOS next to the output. EN is settled while CLK is low, so the lower node is
* already at VSS and only one device sits in the switching path.
xp1 clkb CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xp2 clkb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn1 clkb CLK mid VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2 mid EN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* driver
* About 25 fF of comparator clock (tail gate and four reset PMOS) plus wire. 2u/4u gives
* 10-90 % edges under 100 ps at ss_cold.
xp3 CLKC clkb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xn3 CLKC clkb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends clock_gate
