* Cross-coupled level shifter, 0..VDD logic in, 0/VGB out, no static current
.subckt level_shift IN OUT OUTB VDD VGB VSS

* input inverter
XMINP inb IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMINN inb IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* The pull-downs must win against the cross pair with only VDD = 1.08 V on their
* gates while VGB is 1.6 V, so the pair is narrow and long. Contention and crowbar
* set most of the charge drawn from VGB at each flip, about 20 fC up and 15 fC down
* at VGB = 1.55 V.
* The NMOS stay at minimum length because their off-leakage grows with L here.
XMPD1 na IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD2 nb inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPU1 na nb VGB VGB sg13_lv_pmos w=0.22u l=0.4u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u
XMPU2 nb na VGB VGB sg13_lv_pmos w=0.22u l=0.4u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u

* output buffers from VGB, about 0.6 ns into 30 fF at ss_cold
* Their off devices leak from the kicked VGB, about 1.5 nA at ff_hot, so they are
* no wider than the 50 fF gate loads need.
XMOP OUT na VGB VGB sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMON OUT na VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
XMOBP OUTB nb VGB VGB sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMOBN OUTB nb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends level_shift
