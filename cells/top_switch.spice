* Boosted precharge switch, NODE to REF, off-gate and n-well at VGB
.subckt top_switch NODE REF ON_N VGB
* L = 0.3 um cuts the ff_hot_low leakage to about 0.25 nA at NODE = 1.49 V.
* 2 um keeps 5 pF within 20 ns of time constant at ss_cold.
XMP NODE ON_N REF VGB sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends top_switch
