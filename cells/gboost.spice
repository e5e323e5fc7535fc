* Gate-boost rail: VGB rests at VREF and is kicked to about 1.55 V
.subckt gboost VGB VREF KICK REFRESH VDD VSS

* Refresh interlock. The refresh switch may close only once Ck's bottom has fallen,
* otherwise the kicked VGB dumps into VREF at clock 13 rise. refresh_ok is REFRESH
* and not kick_bottom, a NOR on VDD. Its PMOS stack is long and weak, so the switch
* closes with kick_bottom within about 30 mV of VSS.
XMRI refresh_b REFRESH VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRIN refresh_b REFRESH VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRP1 nor_mid refresh_b VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRP2 refresh_ok kick_bottom nor_mid VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMRN1 refresh_ok refresh_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMRN2 refresh_ok kick_bottom VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* refresh switch, gate at 0 while refresh_ok is high
XLS refresh_ok refresh_on refresh_gate VDD VGB VSS level_shift
* Sized to restore the droop on 23 pF through the bench's 100 Ohm VREF source
* within the refresh half clock. Its off-leakage from the kicked VGB scales with W,
* so it is no wider.
XMREF VREF refresh_gate VGB VGB sg13_lv_pmos w=24u l=0.2u ng=12 as={2u*(0.68u + 5*0.38u)} ad={2u*0.38u*6} ps={2*(2u*7 + 0.68u + 5*0.38u)} pd={(2u + 0.38u)*12}

* Kick interlock. The kick is KICK and the refresh gate high, so Ck's bottom only
* rises once the refresh switch is open. It is a cross-coupled NAND from VGB,
* because KICK is VDD logic and may sit below VGB. kick_on is the AND, kick_off
* the NAND.
XMKI kick_b KICK VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKIN kick_b KICK VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMN1 kick_off KICK stack VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* This pull-down is long, so the AND only trips once the refresh gate is near VGB.
XMN2 stack refresh_gate VSS VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3 kick_on kick_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMN4 kick_on refresh_on VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMP1 kick_off kick_on VGB VGB sg13_lv_pmos w=0.22u l=0.4u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u
XMP2 kick_on kick_off VGB VGB sg13_lv_pmos w=0.22u l=0.4u ng=1 as=0.075p ad=0.075p ps=1.12u pd=1.12u
XMBP kick_n kick_on VGB VGB sg13_lv_pmos w=0.6u l=0.2u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMBN kick_n kick_on VSS VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u

* kick driver from VREF, a time constant of about 2 ns on Ck
XDRV kick_n kick_bottom VREF VSS ref_driver scale=16

* Start-up release. With VGB low, kick_n cannot rise to the driver's VREF, so the driver holds
* Ck's bottom at VREF and the refresh interlock never lets the switch close: at ss_cold conv
* never kicked and read code 3 as 202. While KICK is low this NMOS overpowers the driver's PMOS
* and pulls the bottom down, and they fight only until VGB has been refreshed.
XMREL kick_bottom kick_b VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=4.175p ad=4.175p ps=25.84u pd=25.84u

* Ck and ballast. Both are the same cmim piece, so the kick ratio follows the cap
* corner and the MOS load on VGB stays under 5 %. Ck is 7 of 12.36 pieces of VGB,
* which with the MOS load puts the kick near 1.555 V. The total of about 33 pF is set
* by droop at ff_hot over the longest gap between kicks, 29 clocks, when a start takes
* the rise of an idle refresh (0.33 pC for the conversion and 0.17 mV a clock of leakage
* on 23 pF gave 19 mV).
XCK1 VGB kick_bottom cap_cmim w=50u l=35u
XCK2 VGB kick_bottom cap_cmim w=50u l=35u
XCK3 VGB kick_bottom cap_cmim w=50u l=35u
XCK4 VGB kick_bottom cap_cmim w=50u l=35u
XCK5 VGB kick_bottom cap_cmim w=50u l=35u
XCK6 VGB kick_bottom cap_cmim w=50u l=35u
XCK7 VGB kick_bottom cap_cmim w=50u l=35u
XCB1 VGB VSS cap_cmim w=50u l=35u
XCB2 VGB VSS cap_cmim w=50u l=35u
XCB3 VGB VSS cap_cmim w=50u l=35u
XCB4 VGB VSS cap_cmim w=50u l=35u
XCB5 VGB VSS cap_cmim w=50u l=35u
XCB6 VGB VSS cap_cmim w=50u l=12.6u
.ends gboost
