Row decoder settling from an address edge to the row lines
.option method=gear reltol=1e-4

* supplies
Vdd VDD 0 {vdd}
Vbench vbench 0 {vdd}

* every address bit from a kit buffer, rising at 0.5 ns and falling at 2.5 ns with 100 ps edges
* at its input, while WLEN stays high
* Row 0 hands over to row 15 and back. Every predecoded line that moves then has a neighbour on
* its track moving the other way (LO3 beside HI0), which is the slowest case for the lines.
Va a_src 0 pwl(0 0 0.45n 0 0.55n {vdd} 2.45n {vdd} 2.55n 0)
Xbuf_a0 A0 a_src vbench 0 sg13g2_buf_2
Xbuf_a1 A1 a_src vbench 0 sg13g2_buf_2
Xbuf_a2 A2 a_src vbench 0 sg13g2_buf_2
Xbuf_a3 A3 a_src vbench 0 sg13g2_buf_2
Vhigh HIGH 0 {vdd}

* the decoder, with the drivers of rows 0 and 15 as loads
* Each wordline is one driver's worth of load, 16 pass-gate pairs and the drawn wire.
Xdecoder A0 A1 A2 A3 HIGH ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8
+ ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14 ROW_B15 VDD 0 row_decoder
Xdriver0 ROW_B0 WL0 VDD 0 wordline_driver
Cwl0 WL0 0 45f
Xdriver15 ROW_B15 WL15 VDD 0 wordline_driver
Cwl15 WL15 0 45f

.save v(VDD) v(A0) v(A3) v(ROW_B0) v(ROW_B15) v(WL0) v(WL15)

.control
tran 5p 4n
let half = 0.5*v(vdd)[0]
let low = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* check the rows before the address moves: row 0 selected, row 15 off
meas tran start_0 find v(row_b0) at=0.4n
meas tran start_15 find v(row_b15) at=0.4n
if start_0 > low or start_15 < high
  echo "rows 0 and 15 are not in their states before the address moves, no figure"
  quit 1
end

* time each row's select and release on both address edges, from the slower of A0 and A3
let a0_rise = -1
let a3_rise = -1
let a0_fall = -1
let a3_fall = -1
let select_15 = -1
let release_0 = -1
let select_0 = -1
let release_15 = -1
meas tran a0_rise when v(a0)=$&half rise=1
meas tran a3_rise when v(a3)=$&half rise=1
meas tran a0_fall when v(a0)=$&half fall=1
meas tran a3_fall when v(a3)=$&half fall=1
meas tran select_15 when v(row_b15)=$&half fall=1
meas tran release_0 when v(row_b0)=$&half rise=1
meas tran select_0 when v(row_b0)=$&half fall=1
meas tran release_15 when v(row_b15)=$&half rise=1
if a0_rise < 0.4n or a3_rise < 0.4n or a0_fall < a0_rise or a3_fall < a3_rise
  echo "the address did not move, no figure"
  quit 1
end
let rise_at = a0_rise
if a3_rise > rise_at
  let rise_at = a3_rise
end
let fall_at = a0_fall
if a3_fall > fall_at
  let fall_at = a3_fall
end
if select_15 < rise_at or release_0 < rise_at or select_0 < fall_at or release_15 < fall_at
  echo "ROW_B0 and ROW_B15 did not follow the address, no figure"
  quit 1
end
if select_15 > fall_at or release_0 > fall_at
  echo "the rows had not settled when the address moved back, no figure"
  quit 1
end
let select = (select_15 - rise_at)*1e9
if select_0 - fall_at > select_15 - rise_at
  let select = (select_0 - fall_at)*1e9
end
let release = (release_0 - rise_at)*1e9
if release_15 - fall_at > release_0 - rise_at
  let release = (release_15 - fall_at)*1e9
end
let delay = select
if release > select
  let delay = release
end
echo "select_ns = $&select"
echo "release_ns = $&release"
echo "delay_ns = $&delay"
rusage time
.endc
.end
