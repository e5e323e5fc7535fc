* Forced-code test pins held low, through 100 Ohm like the other digital inputs
Vtm tm_source 0 0
Rtm tm_source tm 100
Vfcode0 fcode0_source 0 0
Rfcode0 fcode0_source fcode0 100
Vfcode1 fcode1_source 0 0
Rfcode1 fcode1_source fcode1 100
Vfcode2 fcode2_source 0 0
Rfcode2 fcode2_source fcode2 100
Vfcode3 fcode3_source 0 0
Rfcode3 fcode3_source fcode3 100
Vfcode4 fcode4_source 0 0
Rfcode4 fcode4_source fcode4 100
Vfcode5 fcode5_source 0 0
Rfcode5 fcode5_source fcode5 100
Vfcode6 fcode6_source 0 0
Rfcode6 fcode6_source fcode6 100
Vfcode7 fcode7_source 0 0
Rfcode7 fcode7_source fcode7 100
Vfcode8 fcode8_source 0 0
Rfcode8 fcode8_source fcode8 100
Vfcode9 fcode9_source 0 0
Rfcode9 fcode9_source fcode9 100
