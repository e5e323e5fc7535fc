* LSB bottom driver: two stages from VREF, scale x C0 of load
.subckt lsb_driver IN OUT VREF VSS params: scale=1
.param strips = {2*0.34u + (scale - 1)*0.38u}
.param wup = 0.6u wdn = 0.3u

* input stage
* It runs from VREF so that the output stage's gates swing 0..VREF, not 0..VDD. An LSB bottom
* at VSS follows X's steps below VSS, down to the junction clamp near -0.55 V, before its driver
* catches up (as X returns at clock 12 fall), and with the gate at VDD = 1.32 V that is 1.9 V
* from gate to drain, over the kit's 1.6 V.
XMPI mid IN VREF VREF sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMNI mid IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output stage, the finger of the bottom_switch drivers
XMP OUT mid VREF VREF sg13_lv_pmos w={wup*scale} l=0.13u ng={scale}
+ as={wup*strips/2} ad={wup*strips/2} ps={strips + (scale + 1)*wup} pd={strips + (scale + 1)*wup}
XMN OUT mid VSS VSS sg13_lv_nmos w={wdn*scale} l=0.13u ng={scale}
+ as={wdn*strips/2} ad={wdn*strips/2} ps={strips + (scale + 1)*wdn} pd={strips + (scale + 1)*wdn}
.ends lsb_driver
