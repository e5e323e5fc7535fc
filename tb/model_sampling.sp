Ancad model_sampling: lag of a channel's sampled charge behind its input, at levels from VSS to VREF
.include ../cells/carray.spice
.include ../cells/bottom_switch.spice
.include ../cells/top_switch.spice
.include ../cells/sel_tg.spice

* While a channel tracks, TPk holds its top at VREF and the STG connect its bottoms to VIN. The
* hold freezes the top's charge, which is the charge that TPk has let through, so the sample
* follows the integral of TPk's current. At each input level an ac analysis gives that current
* at 1 kHz and 1 MHz. Their ratio, less the capacitor's own 90 degrees, is the lag of a first
* order network: tau = -Im(H) / (w Re(H)) with H the charge against its low-frequency value. The
* lag against the level is what turns a slope into distortion.
.param vgb=1.55

Vdd vdd 0 {vdd}
Vref vref_source 0 {vref}
Rref vref_source vref 100
Vgb vgb_source 0 {vgb}
Rgb vgb_source vgb 100

* input through 1 kOhm, level set by alter
Vin vin_source 0 dc {vref/2} ac 1
Rin vin_source vin 1k

* STG closed, drivers off (UP_N at VDD, DN at VSS), NMOS gate at VGB and PMOS gate at VSS
xbs0 b0 vin vdd 0 vgb 0 vref vgb 0 bottom_switch scale=8
xbs1 b1 vin vdd 0 vgb 0 vref vgb 0 bottom_switch scale=4
xbs2 b2 vin vdd 0 vgb 0 vref vgb 0 bottom_switch scale=2
xbs3 b3 vin vdd 0 vgb 0 vref vgb 0 bottom_switch scale=1
xbs4 b4 vin vdd 0 vgb 0 vref vgb 0 bottom_switch scale=1
xbs5 b5 vin vdd 0 vgb 0 vref vgb 0 bottom_switch scale=8
xbs6 b6 vin vdd 0 vgb 0 vref vgb 0 bottom_switch scale=4
xbs7 b7 vin vdd 0 vgb 0 vref vgb 0 bottom_switch scale=2
xbs8 b8 vin vdd 0 vgb 0 vref vgb 0 bottom_switch scale=1
xbs9 b9 vin vdd 0 vgb 0 vref vgb 0 bottom_switch scale=1
xarr t b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 carray

* TPk on, with a probe for its current, and the top's four select switches off, as in the core
* and in ancad_top; while the top tracks, P is held at VREF like their far sides.
xtp t tp_ref 0 vgb top_switch scale=4
Vprobe tp_ref vref 0
xsel0 t vref 0 vgb vgb 0 sel_tg
xsel1 t vref 0 vgb vgb 0 sel_tg
xsel2 t vref 0 vgb vgb 0 sel_tg
xsel3 t vref 0 vgb vgb 0 sel_tg

.control
set num_threads=1
op
let volts = v(vref)
set reference = "$&volts"
set index = 0
foreach fraction 0.02 0.14 0.26 0.38 0.5 0.62 0.74 0.86 0.98
  let level = $fraction * $reference
  alter vin dc = $&level
  ac dec 1 1k 1meg
  let charge = i(vprobe) / j(2 * pi * frequency)
  let last = length(frequency) - 1
  let ratio = charge[last] / charge[0]
  let sample_level{$index} = $fraction * $reference
  let sample_tau{$index} = real(-imag(ratio) / (2 * pi * frequency[last] * real(ratio)))
  print sample_level{$index} sample_tau{$index}
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
