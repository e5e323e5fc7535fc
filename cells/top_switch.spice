* Boosted precharge switch, NODE to REF, off-gate and n-well at VGB, scale fingers of 2 um
.subckt top_switch NODE REF ON_N VGB params: scale=1
* L = 0.3 um cuts the ff_hot_low leakage to about 0.25 nA a finger at NODE = 1.49 V.
* One finger holds 5 pF within 26 ns of time constant at tt, enough for P, N and X. The
* top switches TPk and their twin TPN take four: when the STG close again at clock 13, each
* top follows its bottoms' jump to the new input until TPk catches up, and with one finger a
* 1 V step lifted T1 to 1.62 V. Each finger's gate is charged from VGB at every hold, so
* the others stay at one.
.param strips = {2*0.34u + (scale - 1)*0.38u}
XMP NODE ON_N REF VGB sg13_lv_pmos w={2u*scale} l=0.3u ng={scale}
+ as={2u*strips/2} ad={2u*strips/2} ps={strips + (scale + 1)*2u} pd={strips + (scale + 1)*2u}
.ends top_switch
