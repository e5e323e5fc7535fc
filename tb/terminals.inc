* Highest voltages across the devices of the boosted and coupled nodes, from watch_from on: VGB, P
* and the four tops, and the LSB bottoms, which follow X's steps below VSS (D' bottoms held at VSS)
* and above VREF (U' bottoms held at VREF) until their drivers catch up.
* The LSB drivers' gates swing to VREF, taken at its source, which the pin never exceeds.
.meas tran vref_level find v(vref_source) at=10n
.meas tran vgb_peak max v(xtop.vgb) from={watch_from}
.meas tran p_peak max v(xtop.xcore.p) from={watch_from}
.meas tran top_high max par('max(max(v(xtop.xcore.t0), v(xtop.t1)), max(v(xtop.t2), v(xtop.t3)))') from={watch_from}
.meas tran top_low min par('min(min(v(xtop.xcore.t0), v(xtop.t1)), min(v(xtop.t2), v(xtop.t3)))') from={watch_from}
.meas tran xb_low min par('min(min(min(v(xtop.xb5), v(xtop.xb6)), min(v(xtop.xb7), v(xtop.xb8))), v(xtop.xb9))') from={watch_from}
.meas tran xb_high max par('max(max(max(v(xtop.xb0), v(xtop.xb1)), max(v(xtop.xb2), v(xtop.xb3))), v(xtop.xb4))') from={watch_from}
.save v(vref) v(xtop.vgb) v(xtop.xcore.p) v(xtop.xcore.t0) v(xtop.t1) v(xtop.t2) v(xtop.t3)
.save v(xtop.xb0) v(xtop.xb1) v(xtop.xb2) v(xtop.xb3) v(xtop.xb4)
.save v(xtop.xb5) v(xtop.xb6) v(xtop.xb7) v(xtop.xb8) v(xtop.xb9)
