* Level shifter for the precharge gates, 0..VDD logic in, 0/VGB out, slow rising OUTB
.subckt level_shift_slow IN OUT OUTB VDD VGB VSS params: wpull=0.6u lpull=1.2u

* input inverter
XMINP inb IN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMINN inb IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* cross pair and pull-downs, as in level_shift
XMPD1 na IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPD2 nb inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMPU1 na nb VGB VGB sg13_lv_pmos w=0.22u l=0.4u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u
XMPU2 nb na VGB VGB sg13_lv_pmos w=0.22u l=0.4u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u

* output buffers from VGB
XMOP OUT na VGB VGB sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMON OUT na VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* OUTB rises through a long PMOS that is always on, so the top switches open over 1 to 1.5 ns
* instead of 0.2 ns. Their channel and overlap charge then reaches VREF as a few uA rather
* than a 60 uA spike, and the kick driver's refill of Ck draws from VREF at the same time,
* which cancels part of it.
XMOBS starve VSS VGB VGB sg13_lv_pmos w={wpull} l={lpull} ng=1
+ as={wpull*0.34u} ad={wpull*0.34u} ps={2*wpull + 0.68u} pd={2*wpull + 0.68u}
XMOBP OUTB nb starve VGB sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMOBN OUTB nb VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u
.ends level_shift_slow
