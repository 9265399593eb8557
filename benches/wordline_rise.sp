Wordline rise from one driver into the extracted array
.option method=gear reltol=1e-4 klu

* supplies
Vdd VDD 0 {vdd}
Vbench vbench 0 {vdd}

* ROW_B from a kit buffer, falling at 0.5 ns and rising at 2.5 ns with 100 ps edges at its input
Vrow row_src 0 pwl(0 {vdd} 0.45n {vdd} 0.55n 0 2.45n 0 2.55n {vdd})
Xbuf_row ROW_B row_src vbench 0 sg13g2_buf_2

* the driver on wordline 15, every other wordline at VSS and the bitlines precharged
Xdriver ROW_B WL VDD 0 wordline_driver
Xarray VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 WL VDD 0 array

.save v(VDD) v(ROW_B) v(WL)

.control
tran 5p 4n
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* check that the wordline starts low
meas tran start find v(wl) at=0.4n
if start > low
  echo "WL is not low before ROW_B falls, no figure"
  quit 1
end

* time the rise from ROW_B's fall and the wordline's own 10% to 90%
let row_fall = -1
let wl_rise = -1
let wl_10 = -1
let wl_90 = -1
meas tran row_fall when v(row_b)=$&half fall=1
meas tran wl_rise when v(wl)=$&half rise=1
meas tran wl_10 when v(wl)=$&low rise=1
meas tran wl_90 when v(wl)=$&high rise=1
if row_fall < 0.4n or wl_rise < row_fall or wl_90 < wl_10
  echo "ROW_B or WL did not switch, no figure"
  quit 1
end
let rise = (wl_rise - row_fall)*1e9
let edge = (wl_90 - wl_10)*1e9
echo "rise_ns = $&rise"
echo "edge_ns = $&edge"

* time the fall after ROW_B rises again
let row_rise = -1
let wl_fall = -1
meas tran row_rise when v(row_b)=$&half rise=1
meas tran wl_fall when v(wl)=$&half fall=1
if wl_fall < row_rise
  echo "WL did not fall, no figure"
  quit 1
end
let fall = (wl_fall - row_rise)*1e9
echo "fall_ns = $&fall"
rusage time
.endc
.end
