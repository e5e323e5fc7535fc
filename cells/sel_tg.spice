* Select transmission gate, boosted gates, PMOS well at VGB
.subckt sel_tg A B ON ON_N VGB VSS
* about 2.1 kOhm worst over 0.5..1.5 V at ss_cold, 1.4 kOhm at tt
XMN A ON B VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMP A ON_N B VGB sg13_lv_pmos w=2.4u l=0.13u ng=2 as=0.816p ad=0.456p ps=6.16u pd=3.16u
.ends sel_tg
