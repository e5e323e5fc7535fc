* Ancad core: channel 0 array, select switches with their twins, LSB array, comparator

.subckt ancad_core B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 T1 T2 T3
+ XB0 XB1 XB2 XB3 XB4 XB5 XB6 XB7 XB8 XB9 CLKC DP DN TP0_N PRE_N
+ SEL0 SEL1 SEL2 SEL3 SEL0_N SEL1_N SEL2_N SEL3_N VREF VGB VDD VSS

* channel 0 array and its top switch
xarr0 t0 B0 B1 B2 B3 B4 B5 B6 B7 B8 B9 carray
xtp0 t0 VREF TP0_N VGB top_switch scale=4

* select switches onto P
xsel0 t0 p SEL0 SEL0_N VGB VSS sel_tg
xsel1 T1 p SEL1 SEL1_N VGB VSS sel_tg
xsel2 T2 p SEL2 SEL2_N VGB VSS sel_tg
xsel3 T3 p SEL3 SEL3_N VGB VSS sel_tg

* N' carries the channel sides of all four twins, Tk the channel side of one select switch, so
* each top carries three more off select switches. Their wells and off-gates sit at VGB, and a
* kick while the tops float then moves Tk and N' alike.
xdummy0_1 t0 VREF VSS VGB VGB VSS sel_tg
xdummy0_2 t0 VREF VSS VGB VGB VSS sel_tg
xdummy0_3 t0 VREF VSS VGB VGB VSS sel_tg

* twins onto N, toggling with their originals so kickback and injection stay common mode
xtwin0 np n SEL0 SEL0_N VGB VSS sel_tg
xtwin1 np n SEL1 SEL1_N VGB VSS sel_tg
xtwin2 np n SEL2 SEL2_N VGB VSS sel_tg
xtwin3 np n SEL3 SEL3_N VGB VSS sel_tg

* precharge; TPN is the twin of TPk and opens with it at the hold edge
xprep p VREF PRE_N VGB top_switch
xpren n VREF PRE_N VGB top_switch
xtpn np VREF PRE_N VGB top_switch scale=4
xprex x VREF PRE_N VGB top_switch scale=4

* LSB array behind Catt
xlsb x np XB0 XB1 XB2 XB3 XB4 XB5 XB6 XB7 XB8 XB9 cfix_up cfix_down lsb_array

* Cfix drivers, twins of the channel drivers
* The channel bottoms sit behind their drivers' on-resistance (about 0.6 ns per C0). With Cfix
* straight on the rails, N was the stiffer node, so part of the comparator's common-mode kickback
* appeared as P - N, an offset of about 1.3 mV (1.4 LSB). Cfix now goes through the same driver
* finger per C0, held on. Each twin's sampling gate is shorted (VIN on BOT) and held off.
xfixup cfix_up cfix_up VSS VSS VSS VGB VREF VGB VSS bottom_switch scale=15
xfixdown cfix_down cfix_down VDD VDD VSS VGB VREF VGB VSS bottom_switch scale=15

xcmp p n CLKC DP DN VDD VSS comparator

* P and N ballast, about 400 fF each
* When the comparator resets after a decision with P near 1.5 V, the input device's channel
* leaves the gate and P jumped 140 mV above its settled value at ff_hot, to 1.63 V, above VGB
* and the kit's 1.6 V. The ballast takes the jump to about a quarter; N gets the same.
xcp p VSS cap_cmim w=16.2u l=16.2u
xcn n VSS cap_cmim w=16.2u l=16.2u
.ends ancad_core
