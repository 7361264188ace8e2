LIEDA string alone, endpoint-fit INL of the 65 taps
* ----------------------------------------------------------------------------
* string_dc.sp : endpoint-fit INL of the string taps at the operating point
* ----------------------------------------------------------------------------

.include $ROOT/spice/lieda_string.spice

Vss     VSS   0  0
Vrefp   REFPS 0  {refp}
Vrefn   REFNS 0  {refn}
Rrefp   REFPS REFP  10
Rrefn   REFNS REFN  10

Xstring REFP REFN VSS
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 TAP32 TAP33 TAP34 TAP35 TAP36 TAP37 TAP38 TAP39 TAP40 TAP41 TAP42 TAP43 TAP44 TAP45 TAP46 TAP47 TAP48 TAP49 TAP50 TAP51 TAP52 TAP53 TAP54 TAP55 TAP56 TAP57 TAP58 TAP59 TAP60 TAP61 TAP62 TAP63 TAP64
+ lieda_string

* Tap k sits at code 16 k. The line through taps 0 and 64 is the endpoint
* fit, and its 1/1024 is the LSB.
.control
op
let lsb = (v(tap64) - v(tap0)) / 1024
let error = vector(65) * 0
let k = 0
while k < 65
  let error[k] = (v(tap{$&k}) - v(tap0)) / lsb - 16 * k
  let k = k + 1
end
let inl_lsb = vecmax(abs(error))
print inl_lsb
.endc
