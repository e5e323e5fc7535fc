* Bottom-plate driver and sampling switch of one capacitor of scale x C0
.subckt bottom_switch BOT VIN UP_N DN STG STG_N VREF VGB VSS params: scale=1

* One finger per C0, so every bottom has the same RC. Diffusion per finger
* pair: end strips 0.34 um, shared strips 0.38 um.
.param strips = {2*0.34u + (scale - 1)*0.38u}
.param wup = 0.6u wdn = 0.3u wsn = 0.48u wsp = 1.2u

* drivers, about 7 kOhm per finger at ss_cold for 25 ns settling
XMUP BOT UP_N VREF VREF sg13_lv_pmos w={wup*scale} l=0.13u ng={scale}
+ as={wup*strips/2} ad={wup*strips/2} ps={strips + (scale + 1)*wup} pd={strips + (scale + 1)*wup}
XMDN BOT DN VSS VSS sg13_lv_nmos w={wdn*scale} l=0.13u ng={scale}
+ as={wdn*strips/2} ad={wdn*strips/2} ps={strips + (scale + 1)*wdn} pd={strips + (scale + 1)*wdn}

* Sampling gate. Per channel this is 15.4 um NMOS and 38.4 um PMOS, sized for an
* on-resistance flat within 110 Ohm at ss_cold. The PMOS well sits at VREF rather
* than VGB because its body effect would double the spread, and BOT never passes VREF.
XMSN VIN STG BOT VSS sg13_lv_nmos w={wsn*scale} l=0.13u ng={scale}
+ as={wsn*strips/2} ad={wsn*strips/2} ps={strips + (scale + 1)*wsn} pd={strips + (scale + 1)*wsn}
XMSP VIN STG_N BOT VREF sg13_lv_pmos w={wsp*scale} l=0.13u ng={scale}
+ as={wsp*strips/2} ad={wsp*strips/2} ps={strips + (scale + 1)*wsp} pd={strips + (scale + 1)*wsp}
.ends bottom_switch
