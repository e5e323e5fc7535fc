* Inverter from VREF for LSB bottoms and the gate-boost kick, scale x C0 of load
.subckt ref_driver IN OUT VREF VSS params: scale=1
.param strips = {2*0.34u + (scale - 1)*0.38u}
.param wup = 0.6u wdn = 0.3u

* same finger as the bottom_switch drivers
XMP OUT IN VREF VREF sg13_lv_pmos w={wup*scale} l=0.13u ng={scale}
+ as={wup*strips/2} ad={wup*strips/2} ps={strips + (scale + 1)*wup} pd={strips + (scale + 1)*wup}
XMN OUT IN VSS VSS sg13_lv_nmos w={wdn*scale} l=0.13u ng={scale}
+ as={wdn*strips/2} ad={wdn*strips/2} ps={strips + (scale + 1)*wdn} pd={strips + (scale + 1)*wdn}
.ends ref_driver
