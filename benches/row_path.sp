Row path: address latches, row decoder and wordline drivers

* set up supplies
* Give the row circuits, the latches and the cells their own sources so that their leakage is read apart.
Vdrv vdd_drv 0 {vdd}
Vlat vdd_lat 0 {vdd}
Vrow vdd_row 0 {vdd}

* drive inputs with 100 ps edges
* Move the address from row 10 to row 5 while the latches are open, so that every bit toggles.
Vle le_in 0 pwl(0 {vdd} 3n {vdd} 3.1n 0 6n 0 6.1n {vdd})
Vwlen wlen_in 0 pwl(0 0 3.4n 0 3.5n {vdd} 5.4n {vdd} 5.5n 0)
Va0 a0_in 0 pwl(0 0 1n 0 1.1n {vdd})
Va1 a1_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Va2 a2_in 0 pwl(0 0 1n 0 1.1n {vdd})
Va3 a3_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
Vhigh high_in 0 {vdd}
Vlow low_in 0 0

* buffer inputs
xble le le_in vdd_drv 0 sg13g2_buf_2
xbwlen wlen wlen_in vdd_drv 0 sg13g2_buf_2
xba0 d_a0 a0_in vdd_drv 0 sg13g2_buf_2
xba1 d_a1 a1_in vdd_drv 0 sg13g2_buf_2
xba2 d_a2 a2_in vdd_drv 0 sg13g2_buf_2
xba3 d_a3 a3_in vdd_drv 0 sg13g2_buf_2
xbhigh d_high high_in vdd_drv 0 sg13g2_buf_2
xblow d_low low_in vdd_drv 0 sg13g2_buf_2

* add LE and WLEN wire, estimated
* LE runs along the 22 latches, WLEN along the 16 row gates
XCle le 0 cparasitic c=10f
XCwlen wlen 0 cparasitic c=5f

* latch the address
xla0 d_a0 le a0 a0_b vdd_lat 0 input_latch
xla1 d_a1 le a1 a1_b vdd_lat 0 input_latch
xla2 d_a2 le a2 a2_b vdd_lat 0 input_latch
xla3 d_a3 le a3 a3_b vdd_lat 0 input_latch

* add data and command latches on the same LE
* Half of them hold a 1 and half a 0 so that both leakage states count.
xld0 d_high le qd0 qbd0 vdd_lat 0 input_latch
xld1 d_low le qd1 qbd1 vdd_lat 0 input_latch
xld2 d_high le qd2 qbd2 vdd_lat 0 input_latch
xld3 d_low le qd3 qbd3 vdd_lat 0 input_latch
xld4 d_high le qd4 qbd4 vdd_lat 0 input_latch
xld5 d_low le qd5 qbd5 vdd_lat 0 input_latch
xld6 d_high le qd6 qbd6 vdd_lat 0 input_latch
xld7 d_low le qd7 qbd7 vdd_lat 0 input_latch
xld8 d_high le qd8 qbd8 vdd_lat 0 input_latch
xld9 d_low le qd9 qbd9 vdd_lat 0 input_latch
xld10 d_high le qd10 qbd10 vdd_lat 0 input_latch
xld11 d_low le qd11 qbd11 vdd_lat 0 input_latch
xld12 d_high le qd12 qbd12 vdd_lat 0 input_latch
xld13 d_low le qd13 qbd13 vdd_lat 0 input_latch
xld14 d_high le qd14 qbd14 vdd_lat 0 input_latch
xld15 d_low le qd15 qbd15 vdd_lat 0 input_latch
xlre d_high le qre qbre vdd_lat 0 input_latch
xlwe d_low le qwe qbwe vdd_lat 0 input_latch

* add latch output wire, estimated
XCa0 a0 0 cparasitic c=4f
XCa1 a1 0 cparasitic c=4f
XCa2 a2 0 cparasitic c=4f
XCa3 a3 0 cparasitic c=4f

* decode the row
xdec a0 a1 a2 a3 wlen
+ row_b0 row_b1 row_b2 row_b3 row_b4 row_b5 row_b6 row_b7
+ row_b8 row_b9 row_b10 row_b11 row_b12 row_b13 row_b14 row_b15
+ vdd_row 0 row_decoder

* drive the wordlines
xwl0 row_b0 wl0 vdd_row 0 wordline_driver
xwl1 row_b1 wl1 vdd_row 0 wordline_driver
xwl2 row_b2 wl2 vdd_row 0 wordline_driver
xwl3 row_b3 wl3 vdd_row 0 wordline_driver
xwl4 row_b4 wl4 vdd_row 0 wordline_driver
xwl5 row_b5 wl5 vdd_row 0 wordline_driver
xwl6 row_b6 wl6 vdd_row 0 wordline_driver
xwl7 row_b7 wl7 vdd_row 0 wordline_driver
xwl8 row_b8 wl8 vdd_row 0 wordline_driver
xwl9 row_b9 wl9 vdd_row 0 wordline_driver
xwl10 row_b10 wl10 vdd_row 0 wordline_driver
xwl11 row_b11 wl11 vdd_row 0 wordline_driver
xwl12 row_b12 wl12 vdd_row 0 wordline_driver
xwl13 row_b13 wl13 vdd_row 0 wordline_driver
xwl14 row_b14 wl14 vdd_row 0 wordline_driver
xwl15 row_b15 wl15 vdd_row 0 wordline_driver

* load row 5 with its 16 cells
* Hold the bitlines at the precharge level. The ring cells have their wordlines at VSS and do not
* load WL5. The other 15 wordlines stay low and are left without load.
Vcell vdd_cell 0 {vdd}
Vbl bl_pre 0 {vdd}
xc0 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc1 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc2 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc3 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc4 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc5 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc6 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc7 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc8 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc9 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc10 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc11 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc12 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc13 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc14 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell
xc15 bl_pre bl_pre wl5 vdd_cell vdd_cell 0 bitcell

* add the wordline wire, estimated
* 18 pitches of 2.5 um (the ring's two included) at 0.1 fF/um, as in the top level.
* Its resistance is a few ohms and is left out, as the capacitance-only extraction will.
XCwl5 wl5 0 cparasitic c=4.5f

* set the row 5 cells to 0x5555
.ic v(xc0.q)={vdd} v(xc0.qb)=0
.ic v(xc1.q)=0 v(xc1.qb)={vdd}
.ic v(xc2.q)={vdd} v(xc2.qb)=0
.ic v(xc3.q)=0 v(xc3.qb)={vdd}
.ic v(xc4.q)={vdd} v(xc4.qb)=0
.ic v(xc5.q)=0 v(xc5.qb)={vdd}
.ic v(xc6.q)={vdd} v(xc6.qb)=0
.ic v(xc7.q)=0 v(xc7.qb)={vdd}
.ic v(xc8.q)={vdd} v(xc8.qb)=0
.ic v(xc9.q)=0 v(xc9.qb)={vdd}
.ic v(xc10.q)={vdd} v(xc10.qb)=0
.ic v(xc11.q)=0 v(xc11.qb)={vdd}
.ic v(xc12.q)={vdd} v(xc12.qb)=0
.ic v(xc13.q)=0 v(xc13.qb)={vdd}
.ic v(xc14.q)={vdd} v(xc14.qb)=0
.ic v(xc15.q)=0 v(xc15.qb)={vdd}

* set the latch states
.ic v(xla0.store)=0 v(xla0.store_b)={vdd}
.ic v(xla1.store)={vdd} v(xla1.store_b)=0
.ic v(xla2.store)=0 v(xla2.store_b)={vdd}
.ic v(xla3.store)={vdd} v(xla3.store_b)=0
.ic v(xld0.store)={vdd} v(xld0.store_b)=0
.ic v(xld1.store)=0 v(xld1.store_b)={vdd}
.ic v(xld2.store)={vdd} v(xld2.store_b)=0
.ic v(xld3.store)=0 v(xld3.store_b)={vdd}
.ic v(xld4.store)={vdd} v(xld4.store_b)=0
.ic v(xld5.store)=0 v(xld5.store_b)={vdd}
.ic v(xld6.store)={vdd} v(xld6.store_b)=0
.ic v(xld7.store)=0 v(xld7.store_b)={vdd}
.ic v(xld8.store)={vdd} v(xld8.store_b)=0
.ic v(xld9.store)=0 v(xld9.store_b)={vdd}
.ic v(xld10.store)={vdd} v(xld10.store_b)=0
.ic v(xld11.store)=0 v(xld11.store_b)={vdd}
.ic v(xld12.store)={vdd} v(xld12.store_b)=0
.ic v(xld13.store)=0 v(xld13.store_b)={vdd}
.ic v(xld14.store)={vdd} v(xld14.store_b)=0
.ic v(xld15.store)=0 v(xld15.store_b)={vdd}
.ic v(xlre.store)={vdd} v(xlre.store_b)=0
.ic v(xlwe.store)=0 v(xlwe.store_b)={vdd}

.option method=gear reltol=1e-4
.tran 5p 20n

.control
run

* check the address latches as the window opens
let supply = v(vdd_lat)[0]
let low = 0.1*supply
let high = 0.9*supply
let half = 0.5*supply
let rail_fail = 0
meas tran s0 find v(xla0.store) at=3.45n
meas tran s1 find v(xla1.store) at=3.45n
meas tran s2 find v(xla2.store) at=3.45n
meas tran s3 find v(xla3.store) at=3.45n
if (s0 > low) & (s0 < high)
  let rail_fail = 1
end
if (s1 > low) & (s1 < high)
  let rail_fail = 1
end
if (s2 > low) & (s2 < high)
  let rail_fail = 1
end
if (s3 > low) & (s3 < high)
  let rail_fail = 1
end

* check that row 5 is the one latched
if (s0 < high) | (s1 > low) | (s2 < high) | (s3 > low)
  let rail_fail = 1
end

* check the row 5 cells
meas tran c0 find v(xc0.q) at=3.45n
meas tran c1 find v(xc1.q) at=3.45n
meas tran c2 find v(xc2.q) at=3.45n
meas tran c3 find v(xc3.q) at=3.45n
meas tran c4 find v(xc4.q) at=3.45n
meas tran c5 find v(xc5.q) at=3.45n
meas tran c6 find v(xc6.q) at=3.45n
meas tran c7 find v(xc7.q) at=3.45n
meas tran c8 find v(xc8.q) at=3.45n
meas tran c9 find v(xc9.q) at=3.45n
meas tran c10 find v(xc10.q) at=3.45n
meas tran c11 find v(xc11.q) at=3.45n
meas tran c12 find v(xc12.q) at=3.45n
meas tran c13 find v(xc13.q) at=3.45n
meas tran c14 find v(xc14.q) at=3.45n
meas tran c15 find v(xc15.q) at=3.45n
if (c0 > low) & (c0 < high)
  let rail_fail = 1
end
if (c1 > low) & (c1 < high)
  let rail_fail = 1
end
if (c2 > low) & (c2 < high)
  let rail_fail = 1
end
if (c3 > low) & (c3 < high)
  let rail_fail = 1
end
if (c4 > low) & (c4 < high)
  let rail_fail = 1
end
if (c5 > low) & (c5 < high)
  let rail_fail = 1
end
if (c6 > low) & (c6 < high)
  let rail_fail = 1
end
if (c7 > low) & (c7 < high)
  let rail_fail = 1
end
if (c8 > low) & (c8 < high)
  let rail_fail = 1
end
if (c9 > low) & (c9 < high)
  let rail_fail = 1
end
if (c10 > low) & (c10 < high)
  let rail_fail = 1
end
if (c11 > low) & (c11 < high)
  let rail_fail = 1
end
if (c12 > low) & (c12 < high)
  let rail_fail = 1
end
if (c13 > low) & (c13 < high)
  let rail_fail = 1
end
if (c14 > low) & (c14 < high)
  let rail_fail = 1
end
if (c15 > low) & (c15 < high)
  let rail_fail = 1
end

* measure latch D to Q
let dq_rise = -1
let dq_fall = -1
meas tran t_dqr trig v(d_a0) val=half rise=1 targ v(a0) val=half rise=1
if t_dqr > 0
  let dq_rise = t_dqr*1e12
end
meas tran t_dqf trig v(d_a1) val=half fall=1 targ v(a1) val=half fall=1
if t_dqf > 0
  let dq_fall = t_dqf*1e12
end

* measure wordline rise and fall
let wl_rise = -1
let wl_fall = -1
let wl_rise_slew = -1
let wl_fall_slew = -1
meas tran t_wlr trig v(wlen) val=half rise=1 targ v(wl5) val=half rise=1
if t_wlr > 0
  let wl_rise = t_wlr*1e12
end
meas tran t_wlf trig v(wlen) val=half fall=1 targ v(wl5) val=half fall=1
if t_wlf > 0
  let wl_fall = t_wlf*1e12
end
meas tran t_sr trig v(wl5) val=low rise=1 targ v(wl5) val=high rise=1
if t_sr > 0
  let wl_rise_slew = t_sr*1e12
end
meas tran t_sf trig v(wl5) val=high fall=1 targ v(wl5) val=low fall=1
if t_sf > 0
  let wl_fall_slew = t_sf*1e12
end

* find the highest unselected wordline
meas tran wl10_peak max v(wl10) from=0.5n to=8n
meas tran wl4_peak max v(wl4) from=0.5n to=8n
meas tran wl7_peak max v(wl7) from=0.5n to=8n
let off_peak = wl10_peak
if wl4_peak > off_peak
  let off_peak = wl4_peak
end
if wl7_peak > off_peak
  let off_peak = wl7_peak
end
let off_peak_mv = off_peak*1000

* average standby current with LE high, WLEN low and WL low
* Only the ff figure is a leakage. At the cold corners the latch stack nodes are still settling from
* the LE pulse and leave a residue of about 1 nA of either sign.
meas tran i_row avg i(vrow) from=12n to=20n
meas tran i_lat avg i(vlat) from=12n to=20n
meas tran wl5_standby max v(wl5) from=12n to=20n
let leak_row = -i_row*1e9
let leak_lat = -i_lat*1e9
let leak_total = leak_row + leak_lat

* print only what was measured on defined states
if rail_fail = 0
  if (dq_rise > 0) & (dq_fall > 0)
    echo "latch_dq_rise_ps = $&dq_rise"
    echo "latch_dq_fall_ps = $&dq_fall"
  end
  if (wl_rise > 0) & (wl_fall > 0) & (wl_rise_slew > 0) & (wl_fall_slew > 0)
    echo "wl_delay_ps = $&wl_rise"
    echo "wl_fall_ps = $&wl_fall"
    echo "wl_rise_slew_ps = $&wl_rise_slew"
    echo "wl_fall_slew_ps = $&wl_fall_slew"
    echo "wl_off_peak_mv = $&off_peak_mv"
  end
  if wl5_standby < low
    echo "leak_row_na = $&leak_row"
    echo "leak_latch_na = $&leak_lat"
    echo "leak_total_na = $&leak_total"
  end
else
  echo "row_path: a latch or cell is undefined, or the wrong row is latched, as WLEN rises"
end
.endc

.end
