Bitline pull-down by the write driver on the extracted array
.option method=gear reltol=1e-4 klu

* supplies
Vdd VDD 0 {vdd}
Vbench vbench 0 {vdd}

* data for a 0 on BL, and WDE from a kit buffer, rising at 0.5 ns with a 100 ps edge at its input
Vd D 0 0
Vdb DB 0 {vdd}
Vwde wde_src 0 pwl(0 0 0.45n 0 0.55n {vdd})
Xbuf_wde WDE wde_src vbench 0 sg13g2_buf_2

* extracted array, wordlines at VSS
Xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 VDD 0 array

* one write driver a column
* Every column has its own cell, so the buffer drives the WDE bus as drawn, with the enable gates
* and the Metal1 bus of all 16 columns, and every column writes at once as in the macro.
Xwrite0 BL0 BLB0 D DB WDE 0 write_driver
Xwrite1 BL1 BLB1 D DB WDE 0 write_driver
Xwrite2 BL2 BLB2 D DB WDE 0 write_driver
Xwrite3 BL3 BLB3 D DB WDE 0 write_driver
Xwrite4 BL4 BLB4 D DB WDE 0 write_driver
Xwrite5 BL5 BLB5 D DB WDE 0 write_driver
Xwrite6 BL6 BLB6 D DB WDE 0 write_driver
Xwrite7 BL7 BLB7 D DB WDE 0 write_driver
Xwrite8 BL8 BLB8 D DB WDE 0 write_driver
Xwrite9 BL9 BLB9 D DB WDE 0 write_driver
Xwrite10 BL10 BLB10 D DB WDE 0 write_driver
Xwrite11 BL11 BLB11 D DB WDE 0 write_driver
Xwrite12 BL12 BLB12 D DB WDE 0 write_driver
Xwrite13 BL13 BLB13 D DB WDE 0 write_driver
Xwrite14 BL14 BLB14 D DB WDE 0 write_driver
Xwrite15 BL15 BLB15 D DB WDE 0 write_driver

* start from precharged bitlines
.ic v(BL0)={vdd} v(BLB0)={vdd} v(BL1)={vdd} v(BLB1)={vdd} v(BL2)={vdd} v(BLB2)={vdd} v(BL3)={vdd}
+ v(BLB3)={vdd} v(BL4)={vdd} v(BLB4)={vdd} v(BL5)={vdd} v(BLB5)={vdd} v(BL6)={vdd} v(BLB6)={vdd}
+ v(BL7)={vdd} v(BLB7)={vdd} v(BL8)={vdd} v(BLB8)={vdd} v(BL9)={vdd} v(BLB9)={vdd} v(BL10)={vdd}
+ v(BLB10)={vdd} v(BL11)={vdd} v(BLB11)={vdd} v(BL12)={vdd} v(BLB12)={vdd} v(BL13)={vdd}
+ v(BLB13)={vdd} v(BL14)={vdd} v(BLB14)={vdd} v(BL15)={vdd} v(BLB15)={vdd}

.save v(VDD) v(WDE) v(BL0) v(BLB0) v(BL1) v(BLB1) v(BL2) v(BLB2) v(BL3) v(BLB3) v(BL4) v(BLB4)
+ v(BL5) v(BLB5) v(BL6) v(BLB6) v(BL7) v(BLB7) v(BL8) v(BLB8) v(BL9) v(BLB9) v(BL10) v(BLB10)
+ v(BL11) v(BLB11) v(BL12) v(BLB12) v(BL13) v(BLB13) v(BL14) v(BLB14) v(BL15) v(BLB15)

.control
tran 10p 3n
let half = 0.5*v(vdd)[0]
let rail = 0.9*v(vdd)[0]
let floor = 0.1*v(vdd)[0]

* check the precharged lines
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran start_bl find v(bl$column) at=0.4n
  if start_bl < rail
    echo "BL$column is not precharged as WDE rises, no figure"
    quit 1
  end
end

* find WDE's 50% point
let rise = -1
meas tran rise when v(wde)=$&half rise=1
if rise < 0.4n
  echo "WDE never rose, no figure"
  quit 1
end
let rise_ns = rise*1e9
echo "wde_rise_ns = $&rise_ns"

* time each BL to 10% of the supply, and keep the slowest
let slowest = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let low = -1
  meas tran low when v(bl$column)=$&floor fall=1
  if low < rise
    echo "BL$column never fell below 10% of the supply, no figure"
    quit 1
  end
  if low - rise > slowest
    let slowest = low - rise
  end
end

* measure the dip on BLB, which floats high while BL falls beside it
let dip = 0
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran blb_min min v(blb$column) from=0 to=3n
  if v(vdd)[0] - blb_min > dip
    let dip = v(vdd)[0] - blb_min
  end
end
let pulldown = slowest*1e9
let blb_dip_mv = dip*1e3
echo "pulldown_ns = $&pulldown"
echo "blb_dip_mv = $&blb_dip_mv"
* CPU time of the run, which CI prints for each bench
rusage time
.endc
.end
