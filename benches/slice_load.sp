Column slice load on each bitline, the core's line less the array's

* supplies and controls: precharge off, write drivers and sense amplifiers idle
Vdd VDD 0 {vdd}
Vpch PCH_B 0 {vdd}
Vwde WDE 0 0
Vsae SAE 0 0

* core and a bare array, wordlines and data at VSS, outputs open
xcore BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ PCH_B WDE SAE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD 0 core
xarray ABL0 ABL1 ABL2 ABL3 ABL4 ABL5 ABL6 ABL7 ABL8 ABL9 ABL10 ABL11 ABL12 ABL13 ABL14 ABL15
+ ABLB0 ABLB1 ABLB2 ABLB3 ABLB4 ABLB5 ABLB6 ABLB7 ABLB8 ABLB9 ABLB10 ABLB11 ABLB12 ABLB13 ABLB14 ABLB15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 array

* bias every line at VDD through 1 kohm
* Each line under test gets its own AC current source, switched on one at a time. The
* capacitance is the imaginary part of its admittance over omega, so the bias resistor drops
* out, and 1 kohm holds every other line at AC ground, so that coupling between lines counts.
Rbl0 BL0 VDD 1k
Rblb0 BLB0 VDD 1k
Rabl0 ABL0 VDD 1k
Rablb0 ABLB0 VDD 1k
Rbl1 BL1 VDD 1k
Rblb1 BLB1 VDD 1k
Rabl1 ABL1 VDD 1k
Rablb1 ABLB1 VDD 1k
Rbl2 BL2 VDD 1k
Rblb2 BLB2 VDD 1k
Rabl2 ABL2 VDD 1k
Rablb2 ABLB2 VDD 1k
Rbl3 BL3 VDD 1k
Rblb3 BLB3 VDD 1k
Rabl3 ABL3 VDD 1k
Rablb3 ABLB3 VDD 1k
Rbl4 BL4 VDD 1k
Rblb4 BLB4 VDD 1k
Rabl4 ABL4 VDD 1k
Rablb4 ABLB4 VDD 1k
Rbl5 BL5 VDD 1k
Rblb5 BLB5 VDD 1k
Rabl5 ABL5 VDD 1k
Rablb5 ABLB5 VDD 1k
Rbl6 BL6 VDD 1k
Rblb6 BLB6 VDD 1k
Rabl6 ABL6 VDD 1k
Rablb6 ABLB6 VDD 1k
Rbl7 BL7 VDD 1k
Rblb7 BLB7 VDD 1k
Rabl7 ABL7 VDD 1k
Rablb7 ABLB7 VDD 1k
Rbl8 BL8 VDD 1k
Rblb8 BLB8 VDD 1k
Rabl8 ABL8 VDD 1k
Rablb8 ABLB8 VDD 1k
Rbl9 BL9 VDD 1k
Rblb9 BLB9 VDD 1k
Rabl9 ABL9 VDD 1k
Rablb9 ABLB9 VDD 1k
Rbl10 BL10 VDD 1k
Rblb10 BLB10 VDD 1k
Rabl10 ABL10 VDD 1k
Rablb10 ABLB10 VDD 1k
Rbl11 BL11 VDD 1k
Rblb11 BLB11 VDD 1k
Rabl11 ABL11 VDD 1k
Rablb11 ABLB11 VDD 1k
Rbl12 BL12 VDD 1k
Rblb12 BLB12 VDD 1k
Rabl12 ABL12 VDD 1k
Rablb12 ABLB12 VDD 1k
Rbl13 BL13 VDD 1k
Rblb13 BLB13 VDD 1k
Rabl13 ABL13 VDD 1k
Rablb13 ABLB13 VDD 1k
Rbl14 BL14 VDD 1k
Rblb14 BLB14 VDD 1k
Rabl14 ABL14 VDD 1k
Rablb14 ABLB14 VDD 1k
Rbl15 BL15 VDD 1k
Rblb15 BLB15 VDD 1k
Rabl15 ABL15 VDD 1k
Rablb15 ABLB15 VDD 1k
Ibl0 0 BL0 dc 0 ac 0
Iblb0 0 BLB0 dc 0 ac 0
Ibl1 0 BL1 dc 0 ac 0
Iblb1 0 BLB1 dc 0 ac 0
Iabl0 0 ABL0 dc 0 ac 0
Iablb0 0 ABLB0 dc 0 ac 0
Iabl1 0 ABL1 dc 0 ac 0
Iablb1 0 ABLB1 dc 0 ac 0

.control
set frequency = 100e6

* check the bias
op
let high = 0.95 * v(vdd)
if v(bl0) < high or v(blb0) < high or v(bl1) < high or v(blb1) < high or v(abl0) < high or v(ablb0) < high
  echo "a line under test is not at its bias, no figure"
  quit 1
end
if v(abl1) < high or v(ablb1) < high
  echo "a line under test is not at its bias, no figure"
  quit 1
end

* measure each line alone, in fF
foreach line bl0 blb0 bl1 blb1 abl0 ablb0 abl1 ablb1
  alter i$line acmag = 1
  ac lin 1 $frequency $frequency
  let femtofarads = -1
  let femtofarads = 1e15 * imag(1 / v($line)) / (2 * pi * $frequency)
  if femtofarads <= 0 or femtofarads > 1e4
    echo "capacitance of $line out of range or not measured, no figure"
    quit 1
  end
  set c_$line = "$&femtofarads"
  alter i$line acmag = 0
end

* print what the slice adds to each line, and the largest
let slice_bl0 = $c_bl0 - $c_abl0
let slice_blb0 = $c_blb0 - $c_ablb0
let slice_bl1 = $c_bl1 - $c_abl1
let slice_blb1 = $c_blb1 - $c_ablb1
echo "core_bl0_ff = $c_bl0"
echo "core_bl1_ff = $c_bl1"
echo "slice_bl0_ff = $&slice_bl0"
echo "slice_blb0_ff = $&slice_blb0"
echo "slice_bl1_ff = $&slice_bl1"
echo "slice_blb1_ff = $&slice_blb1"
let slice = slice_bl0
if slice_blb0 > slice
  let slice = slice_blb0
end
if slice_bl1 > slice
  let slice = slice_bl1
end
if slice_blb1 > slice
  let slice = slice_blb1
end
if slice <= 0
  echo "the slice adds no capacitance, no figure"
  quit 1
end
echo "slice_ff = $&slice"
* CPU time of the run, which CI prints for each bench
rusage time
quit 0
.endc
.end
