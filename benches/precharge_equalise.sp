Bitline equalisation by the precharge on the extracted array
.option method=gear reltol=1e-4

* supplies
Vdd VDD 0 {vdd}
Vbench vbench 0 {vdd}

* PCH_B from a kit buffer, falling at 0.5 ns with a 100 ps edge at its input
Vpch pch_src 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0)
Xbuf_pch PCH_B pch_src vbench 0 sg13g2_buf_2

* extracted array, wordlines at VSS
Xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 array

* one precharge a column
* Every column has its own cell, so the buffer drives the PCH_B bus as drawn, with the gates and
* the Metal1 bus of all 16 columns.
Xpre0 BL0 BLB0 PCH_B VDD precharge
Xpre1 BL1 BLB1 PCH_B VDD precharge
Xpre2 BL2 BLB2 PCH_B VDD precharge
Xpre3 BL3 BLB3 PCH_B VDD precharge
Xpre4 BL4 BLB4 PCH_B VDD precharge
Xpre5 BL5 BLB5 PCH_B VDD precharge
Xpre6 BL6 BLB6 PCH_B VDD precharge
Xpre7 BL7 BLB7 PCH_B VDD precharge
Xpre8 BL8 BLB8 PCH_B VDD precharge
Xpre9 BL9 BLB9 PCH_B VDD precharge
Xpre10 BL10 BLB10 PCH_B VDD precharge
Xpre11 BL11 BLB11 PCH_B VDD precharge
Xpre12 BL12 BLB12 PCH_B VDD precharge
Xpre13 BL13 BLB13 PCH_B VDD precharge
Xpre14 BL14 BLB14 PCH_B VDD precharge
Xpre15 BL15 BLB15 PCH_B VDD precharge

* start every pair from a full swing, BL low in even columns and high in odd ones
.ic v(BL0)=0 v(BLB0)={vdd} v(BL2)=0 v(BLB2)={vdd} v(BL4)=0 v(BLB4)={vdd} v(BL6)=0 v(BLB6)={vdd}
+ v(BL8)=0 v(BLB8)={vdd} v(BL10)=0 v(BLB10)={vdd} v(BL12)=0 v(BLB12)={vdd} v(BL14)=0
+ v(BLB14)={vdd}
.ic v(BL1)={vdd} v(BLB1)=0 v(BL3)={vdd} v(BLB3)=0 v(BL5)={vdd} v(BLB5)=0 v(BL7)={vdd} v(BLB7)=0
+ v(BL9)={vdd} v(BLB9)=0 v(BL11)={vdd} v(BLB11)=0 v(BL13)={vdd} v(BLB13)=0 v(BL15)={vdd}
+ v(BLB15)=0

.save v(VDD) v(PCH_B) v(BL0) v(BLB0) v(BL1) v(BLB1) v(BL2) v(BLB2) v(BL3) v(BLB3) v(BL4) v(BLB4)
+ v(BL5) v(BLB5) v(BL6) v(BLB6) v(BL7) v(BLB7) v(BL8) v(BLB8) v(BL9) v(BLB9) v(BL10) v(BLB10)
+ v(BL11) v(BLB11) v(BL12) v(BLB12) v(BL13) v(BLB13) v(BL14) v(BLB14) v(BL15) v(BLB15)

.control
tran 10p 5.5n
let half = 0.5*v(vdd)[0]
let rail = 0.9*v(vdd)[0]

* check the swing before precharge
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran start_bl find v(bl$column) at=0.4n
  meas tran start_blb find v(blb$column) at=0.4n
  if abs(start_bl - start_blb) < rail
    echo "column $column is not at a full swing before precharge, no figure"
    quit 1
  end
end

* find the end of the low phase, 4 ns after PCH_B falls
let fall = -1
meas tran fall when v(pch_b)=$&half fall=1
if fall < 0.4n
  echo "PCH_B never fell, no figure"
  quit 1
end
let sample = fall + 4n
let fall_ns = fall*1e9
echo "pch_b_fall_ns = $&fall_ns"

* take the worst pair there, and the time each pair takes to come within 10 mV
let worst = 0
let restore = 0
let slowest = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran end_bl find v(bl$column) at=$&sample
  meas tran end_blb find v(blb$column) at=$&sample
  let difference = abs(end_bl - end_blb)
  if difference > worst
    let worst = difference
  end
  let apart = abs(v(bl$column) - v(blb$column))
  let within = -1
  meas tran within when apart=0.01 cross=last
  if within < fall
    echo "column $column never came within 10 mV"
    let slowest = -1
  end
  if slowest >= 0 and within - fall > slowest
    let slowest = within - fall
  end
  let low = end_bl
  if end_blb < low
    let low = end_blb
  end
  if v(vdd)[0] - low > restore
    let restore = v(vdd)[0] - low
  end
end
let equalise = worst*1e3
let restore_mv = restore*1e3
let equalise_ns = slowest*1e9
echo "equalise_mv = $&equalise"
echo "restore_mv = $&restore_mv"
if slowest >= 0
  echo "equalise_ns = $&equalise_ns"
end
* CPU time of the run, which CI prints for each bench
rusage time
.endc
.end
