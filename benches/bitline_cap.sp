Bitline and wordline capacitance of the array by AC current

* supplies
Vdd VDD 0 {vdd}

* hold every other bitline at VDD and every other wordline at VSS
Vbl1 BL1 0 {vdd}
Vbl2 BL2 0 {vdd}
Vbl3 BL3 0 {vdd}
Vbl4 BL4 0 {vdd}
Vbl5 BL5 0 {vdd}
Vbl6 BL6 0 {vdd}
Vbl7 BL7 0 {vdd}
Vbl9 BL9 0 {vdd}
Vbl10 BL10 0 {vdd}
Vbl11 BL11 0 {vdd}
Vbl12 BL12 0 {vdd}
Vbl13 BL13 0 {vdd}
Vbl14 BL14 0 {vdd}
Vbl15 BL15 0 {vdd}
Vblb1 BLB1 0 {vdd}
Vblb2 BLB2 0 {vdd}
Vblb3 BLB3 0 {vdd}
Vblb4 BLB4 0 {vdd}
Vblb5 BLB5 0 {vdd}
Vblb6 BLB6 0 {vdd}
Vblb7 BLB7 0 {vdd}
Vblb8 BLB8 0 {vdd}
Vblb9 BLB9 0 {vdd}
Vblb10 BLB10 0 {vdd}
Vblb11 BLB11 0 {vdd}
Vblb12 BLB12 0 {vdd}
Vblb13 BLB13 0 {vdd}
Vblb14 BLB14 0 {vdd}
Vblb15 BLB15 0 {vdd}
Vwl1 WL1 0 0
Vwl2 WL2 0 0
Vwl3 WL3 0 0
Vwl4 WL4 0 0
Vwl5 WL5 0 0
Vwl6 WL6 0 0
Vwl7 WL7 0 0
Vwl8 WL8 0 0
Vwl9 WL9 0 0
Vwl10 WL10 0 0
Vwl11 WL11 0 0
Vwl12 WL12 0 0
Vwl13 WL13 0 0
Vwl14 WL14 0 0
Vwl15 WL15 0 0

* bias the lines under test through 1 kohm, precharged or off as in the macro
* Each line gets its own AC current source, switched on one at a time. The capacitance is the
* imaginary part of the line's admittance over omega, so the bias resistor drops out of it, and
* 1 kohm holds the other lines under test at AC ground, so that coupling between them counts.
Rbl0 BL0 VDD 1k
Rblb0 BLB0 VDD 1k
Rbl8 BL8 VDD 1k
Rwl0 WL0 0 1k
Ibl0 0 BL0 dc 0 ac 0
Iblb0 0 BLB0 dc 0 ac 0
Ibl8 0 BL8 dc 0 ac 0
Iwl0 0 WL0 dc 0 ac 0

xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD 0 array

.control
set frequency = 100e6

* check the bias
op
let high = 0.95 * v(vdd)
let low = 0.05 * v(vdd)
if v(bl0) < high or v(blb0) < high or v(bl8) < high or v(wl0) > low
  echo "a line under test is not at its bias, no figure"
  quit 1
end

* measure each line alone, in fF
foreach line bl0 blb0 bl8 wl0
  alter i$line acmag = 1
  ac lin 1 $frequency $frequency
  let femtofarads = -1
  let femtofarads = 1e15 * imag(1 / v($line)) / (2 * pi * $frequency)
  if femtofarads <= 0 or femtofarads > 1e4
    echo "capacitance of $line out of range or not measured, no figure"
    quit 1
  end
  set c_$line = "$&femtofarads"
  echo "cap_$line = $&femtofarads"
  alter i$line acmag = 0
end

* print the largest bitline and the wordline
let cap = $c_bl0
if $c_blb0 > cap
  let cap = $c_blb0
end
if $c_bl8 > cap
  let cap = $c_bl8
end
echo "cap_ff = $&cap"
echo "wordline_cap_ff = $c_wl0"
* CPU time of the run, which CI prints for each bench
rusage time
quit 0
.endc
.end
