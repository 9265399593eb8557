Even columns' sense offset with the odd columns reading across them, on the core

.csparam supply = {vdd}

* solver
* KLU, and no direct try at the initial point, which the core always fails. Each run's initial
* point took 48 s on the default solver and 11 s so, with the cells pinned by q alone.
.option method=gear reltol=1e-4 klu noopiter

* supply
* The supply net is not named VDD. With a net of that name and the .param line that the run
* appends, ngspice tied the core's supply pins to a floating net of its own, and every
* amplifier's reset nodes sat at 0.5 V with SAE low.
VPOWER VSUPPLY 0 {vdd}

* core
* WLEN is held low, so every wordline stays off, and every write driver is idle. Columns 6 and 10
* are sensed while columns 7 and 11, whose lines cross their amplifiers, read beside them.
XCORE bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3
+ blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7
+ wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 PCH_B 0 SAE 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 0 0 0 0 0 VSUPPLY 0 core

* precharge
VPCH PCH_B 0 pulse(0 {vdd} 0.1n 100p 100p 10n 20n)

* sensed columns' levels
* Each line of columns 6 and 10 is held at its own level until 0.45 ns and floats from then
* on. Each lower level is set by a drop below VDD, because alter takes six significant digits.
* The switches are drawn without mismatch (mm_ok=0). They inject unequal steps into the unequal
* lines, so the input is read off the lines when SAE starts to rise, not taken from the drops.
VHOLD hold_b 0 pulse(0 {vdd} 0.45n 100p 100p 10n 20n)
VBLDROP6 VSUPPLY bl_level6 dc 0
VBLBDROP6 VSUPPLY blb_level6 dc 0
XPBL6 bl6 hold_b bl_level6 VSUPPLY sg13_lv_pmos w=0.5u l=0.13u mm_ok=0
XPBLB6 blb6 hold_b blb_level6 VSUPPLY sg13_lv_pmos w=0.5u l=0.13u mm_ok=0
VBLDROP10 VSUPPLY bl_level10 dc 0
VBLBDROP10 VSUPPLY blb_level10 dc 0
XPBL10 bl10 hold_b bl_level10 VSUPPLY sg13_lv_pmos w=0.5u l=0.13u mm_ok=0
XPBLB10 blb10 hold_b blb_level10 VSUPPLY sg13_lv_pmos w=0.5u l=0.13u mm_ok=0

* reads
* Each reading cell is a pass gate and a pull-down of the bitcell's sizes (mm_ok=0) on one line.
* Column 7 reads with BL low and column 11 with BLB low. Each sensed amplifier has an even
* neighbour reading BL low on one side and one reading BLB low on the other, because the drain
* plates couple to their neighbours' plates. Column 5 reads with BLB low, because BL5 runs
* beside BL6 and moved column 6's input by 1.9 mV when it fell.
VRWL rwl 0 pulse(0 {vdd} 0.6n 100p 100p 10n 20n)
XRP0 bl0 rwl read0 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD0 read0 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP1 bl1 rwl read1 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD1 read1 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP2 bl2 rwl read2 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD2 read2 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP3 bl3 rwl read3 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD3 read3 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP4 bl4 rwl read4 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD4 read4 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP5 blb5 rwl read5 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD5 read5 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP7 bl7 rwl read7 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD7 read7 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP8 blb8 rwl read8 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD8 read8 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP9 blb9 rwl read9 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD9 read9 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP11 blb11 rwl read11 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD11 read11 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP12 bl12 rwl read12 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD12 read12 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP13 bl13 rwl read13 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD13 read13 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP14 bl14 rwl read14 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD14 read14 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0
XRP15 bl15 rwl read15 0 sg13_lv_nmos w=0.20u l=0.13u mm_ok=0
XRD15 read15 VSUPPLY 0 0 sg13_lv_nmos w=0.40u l=0.13u mm_ok=0

* sense enable
VSAE SAE 0 pulse(0 {vdd} 0.85n 100p 100p 10n 20n)

* Q loads, wire estimated at 10 fF
XCQ6 q6 0 cparasitic c=10f
XCQ7 q7 0 cparasitic c=10f
XCQ10 q10 0 cparasitic c=10f
XCQ11 q11 0 cparasitic c=10f

* latches cleared, every cell with q low
* Only q is pinned in each cell, because every pinned node lengthens the initial point.
.ic v(xcore.xsense0.latch_q)=0 v(xcore.xsense0.latch_qb)={vdd}
.ic v(xcore.xsense1.latch_q)=0 v(xcore.xsense1.latch_qb)={vdd}
.ic v(xcore.xsense2.latch_q)=0 v(xcore.xsense2.latch_qb)={vdd}
.ic v(xcore.xsense3.latch_q)=0 v(xcore.xsense3.latch_qb)={vdd}
.ic v(xcore.xsense4.latch_q)=0 v(xcore.xsense4.latch_qb)={vdd}
.ic v(xcore.xsense5.latch_q)=0 v(xcore.xsense5.latch_qb)={vdd}
.ic v(xcore.xsense6.latch_q)=0 v(xcore.xsense6.latch_qb)={vdd}
.ic v(xcore.xsense7.latch_q)=0 v(xcore.xsense7.latch_qb)={vdd}
.ic v(xcore.xsense8.latch_q)=0 v(xcore.xsense8.latch_qb)={vdd}
.ic v(xcore.xsense9.latch_q)=0 v(xcore.xsense9.latch_qb)={vdd}
.ic v(xcore.xsense10.latch_q)=0 v(xcore.xsense10.latch_qb)={vdd}
.ic v(xcore.xsense11.latch_q)=0 v(xcore.xsense11.latch_qb)={vdd}
.ic v(xcore.xsense12.latch_q)=0 v(xcore.xsense12.latch_qb)={vdd}
.ic v(xcore.xsense13.latch_q)=0 v(xcore.xsense13.latch_qb)={vdd}
.ic v(xcore.xsense14.latch_q)=0 v(xcore.xsense14.latch_qb)={vdd}
.ic v(xcore.xsense15.latch_q)=0 v(xcore.xsense15.latch_qb)={vdd}
.ic v(xcore.xarray.xr0c0.q)=0 v(xcore.xarray.xr0c1.q)=0 v(xcore.xarray.xr0c2.q)=0
+ v(xcore.xarray.xr0c3.q)=0 v(xcore.xarray.xr0c4.q)=0 v(xcore.xarray.xr0c5.q)=0
+ v(xcore.xarray.xr0c6.q)=0 v(xcore.xarray.xr0c7.q)=0 v(xcore.xarray.xr0c8.q)=0
+ v(xcore.xarray.xr0c9.q)=0 v(xcore.xarray.xr0c10.q)=0 v(xcore.xarray.xr0c11.q)=0
+ v(xcore.xarray.xr0c12.q)=0 v(xcore.xarray.xr0c13.q)=0 v(xcore.xarray.xr0c14.q)=0
+ v(xcore.xarray.xr0c15.q)=0
.ic v(xcore.xarray.xr1c0.q)=0 v(xcore.xarray.xr1c1.q)=0 v(xcore.xarray.xr1c2.q)=0
+ v(xcore.xarray.xr1c3.q)=0 v(xcore.xarray.xr1c4.q)=0 v(xcore.xarray.xr1c5.q)=0
+ v(xcore.xarray.xr1c6.q)=0 v(xcore.xarray.xr1c7.q)=0 v(xcore.xarray.xr1c8.q)=0
+ v(xcore.xarray.xr1c9.q)=0 v(xcore.xarray.xr1c10.q)=0 v(xcore.xarray.xr1c11.q)=0
+ v(xcore.xarray.xr1c12.q)=0 v(xcore.xarray.xr1c13.q)=0 v(xcore.xarray.xr1c14.q)=0
+ v(xcore.xarray.xr1c15.q)=0
.ic v(xcore.xarray.xr2c0.q)=0 v(xcore.xarray.xr2c1.q)=0 v(xcore.xarray.xr2c2.q)=0
+ v(xcore.xarray.xr2c3.q)=0 v(xcore.xarray.xr2c4.q)=0 v(xcore.xarray.xr2c5.q)=0
+ v(xcore.xarray.xr2c6.q)=0 v(xcore.xarray.xr2c7.q)=0 v(xcore.xarray.xr2c8.q)=0
+ v(xcore.xarray.xr2c9.q)=0 v(xcore.xarray.xr2c10.q)=0 v(xcore.xarray.xr2c11.q)=0
+ v(xcore.xarray.xr2c12.q)=0 v(xcore.xarray.xr2c13.q)=0 v(xcore.xarray.xr2c14.q)=0
+ v(xcore.xarray.xr2c15.q)=0
.ic v(xcore.xarray.xr3c0.q)=0 v(xcore.xarray.xr3c1.q)=0 v(xcore.xarray.xr3c2.q)=0
+ v(xcore.xarray.xr3c3.q)=0 v(xcore.xarray.xr3c4.q)=0 v(xcore.xarray.xr3c5.q)=0
+ v(xcore.xarray.xr3c6.q)=0 v(xcore.xarray.xr3c7.q)=0 v(xcore.xarray.xr3c8.q)=0
+ v(xcore.xarray.xr3c9.q)=0 v(xcore.xarray.xr3c10.q)=0 v(xcore.xarray.xr3c11.q)=0
+ v(xcore.xarray.xr3c12.q)=0 v(xcore.xarray.xr3c13.q)=0 v(xcore.xarray.xr3c14.q)=0
+ v(xcore.xarray.xr3c15.q)=0
.ic v(xcore.xarray.xr4c0.q)=0 v(xcore.xarray.xr4c1.q)=0 v(xcore.xarray.xr4c2.q)=0
+ v(xcore.xarray.xr4c3.q)=0 v(xcore.xarray.xr4c4.q)=0 v(xcore.xarray.xr4c5.q)=0
+ v(xcore.xarray.xr4c6.q)=0 v(xcore.xarray.xr4c7.q)=0 v(xcore.xarray.xr4c8.q)=0
+ v(xcore.xarray.xr4c9.q)=0 v(xcore.xarray.xr4c10.q)=0 v(xcore.xarray.xr4c11.q)=0
+ v(xcore.xarray.xr4c12.q)=0 v(xcore.xarray.xr4c13.q)=0 v(xcore.xarray.xr4c14.q)=0
+ v(xcore.xarray.xr4c15.q)=0
.ic v(xcore.xarray.xr5c0.q)=0 v(xcore.xarray.xr5c1.q)=0 v(xcore.xarray.xr5c2.q)=0
+ v(xcore.xarray.xr5c3.q)=0 v(xcore.xarray.xr5c4.q)=0 v(xcore.xarray.xr5c5.q)=0
+ v(xcore.xarray.xr5c6.q)=0 v(xcore.xarray.xr5c7.q)=0 v(xcore.xarray.xr5c8.q)=0
+ v(xcore.xarray.xr5c9.q)=0 v(xcore.xarray.xr5c10.q)=0 v(xcore.xarray.xr5c11.q)=0
+ v(xcore.xarray.xr5c12.q)=0 v(xcore.xarray.xr5c13.q)=0 v(xcore.xarray.xr5c14.q)=0
+ v(xcore.xarray.xr5c15.q)=0
.ic v(xcore.xarray.xr6c0.q)=0 v(xcore.xarray.xr6c1.q)=0 v(xcore.xarray.xr6c2.q)=0
+ v(xcore.xarray.xr6c3.q)=0 v(xcore.xarray.xr6c4.q)=0 v(xcore.xarray.xr6c5.q)=0
+ v(xcore.xarray.xr6c6.q)=0 v(xcore.xarray.xr6c7.q)=0 v(xcore.xarray.xr6c8.q)=0
+ v(xcore.xarray.xr6c9.q)=0 v(xcore.xarray.xr6c10.q)=0 v(xcore.xarray.xr6c11.q)=0
+ v(xcore.xarray.xr6c12.q)=0 v(xcore.xarray.xr6c13.q)=0 v(xcore.xarray.xr6c14.q)=0
+ v(xcore.xarray.xr6c15.q)=0
.ic v(xcore.xarray.xr7c0.q)=0 v(xcore.xarray.xr7c1.q)=0 v(xcore.xarray.xr7c2.q)=0
+ v(xcore.xarray.xr7c3.q)=0 v(xcore.xarray.xr7c4.q)=0 v(xcore.xarray.xr7c5.q)=0
+ v(xcore.xarray.xr7c6.q)=0 v(xcore.xarray.xr7c7.q)=0 v(xcore.xarray.xr7c8.q)=0
+ v(xcore.xarray.xr7c9.q)=0 v(xcore.xarray.xr7c10.q)=0 v(xcore.xarray.xr7c11.q)=0
+ v(xcore.xarray.xr7c12.q)=0 v(xcore.xarray.xr7c13.q)=0 v(xcore.xarray.xr7c14.q)=0
+ v(xcore.xarray.xr7c15.q)=0
.ic v(xcore.xarray.xr8c0.q)=0 v(xcore.xarray.xr8c1.q)=0 v(xcore.xarray.xr8c2.q)=0
+ v(xcore.xarray.xr8c3.q)=0 v(xcore.xarray.xr8c4.q)=0 v(xcore.xarray.xr8c5.q)=0
+ v(xcore.xarray.xr8c6.q)=0 v(xcore.xarray.xr8c7.q)=0 v(xcore.xarray.xr8c8.q)=0
+ v(xcore.xarray.xr8c9.q)=0 v(xcore.xarray.xr8c10.q)=0 v(xcore.xarray.xr8c11.q)=0
+ v(xcore.xarray.xr8c12.q)=0 v(xcore.xarray.xr8c13.q)=0 v(xcore.xarray.xr8c14.q)=0
+ v(xcore.xarray.xr8c15.q)=0
.ic v(xcore.xarray.xr9c0.q)=0 v(xcore.xarray.xr9c1.q)=0 v(xcore.xarray.xr9c2.q)=0
+ v(xcore.xarray.xr9c3.q)=0 v(xcore.xarray.xr9c4.q)=0 v(xcore.xarray.xr9c5.q)=0
+ v(xcore.xarray.xr9c6.q)=0 v(xcore.xarray.xr9c7.q)=0 v(xcore.xarray.xr9c8.q)=0
+ v(xcore.xarray.xr9c9.q)=0 v(xcore.xarray.xr9c10.q)=0 v(xcore.xarray.xr9c11.q)=0
+ v(xcore.xarray.xr9c12.q)=0 v(xcore.xarray.xr9c13.q)=0 v(xcore.xarray.xr9c14.q)=0
+ v(xcore.xarray.xr9c15.q)=0
.ic v(xcore.xarray.xr10c0.q)=0 v(xcore.xarray.xr10c1.q)=0 v(xcore.xarray.xr10c2.q)=0
+ v(xcore.xarray.xr10c3.q)=0 v(xcore.xarray.xr10c4.q)=0 v(xcore.xarray.xr10c5.q)=0
+ v(xcore.xarray.xr10c6.q)=0 v(xcore.xarray.xr10c7.q)=0 v(xcore.xarray.xr10c8.q)=0
+ v(xcore.xarray.xr10c9.q)=0 v(xcore.xarray.xr10c10.q)=0 v(xcore.xarray.xr10c11.q)=0
+ v(xcore.xarray.xr10c12.q)=0 v(xcore.xarray.xr10c13.q)=0 v(xcore.xarray.xr10c14.q)=0
+ v(xcore.xarray.xr10c15.q)=0
.ic v(xcore.xarray.xr11c0.q)=0 v(xcore.xarray.xr11c1.q)=0 v(xcore.xarray.xr11c2.q)=0
+ v(xcore.xarray.xr11c3.q)=0 v(xcore.xarray.xr11c4.q)=0 v(xcore.xarray.xr11c5.q)=0
+ v(xcore.xarray.xr11c6.q)=0 v(xcore.xarray.xr11c7.q)=0 v(xcore.xarray.xr11c8.q)=0
+ v(xcore.xarray.xr11c9.q)=0 v(xcore.xarray.xr11c10.q)=0 v(xcore.xarray.xr11c11.q)=0
+ v(xcore.xarray.xr11c12.q)=0 v(xcore.xarray.xr11c13.q)=0 v(xcore.xarray.xr11c14.q)=0
+ v(xcore.xarray.xr11c15.q)=0
.ic v(xcore.xarray.xr12c0.q)=0 v(xcore.xarray.xr12c1.q)=0 v(xcore.xarray.xr12c2.q)=0
+ v(xcore.xarray.xr12c3.q)=0 v(xcore.xarray.xr12c4.q)=0 v(xcore.xarray.xr12c5.q)=0
+ v(xcore.xarray.xr12c6.q)=0 v(xcore.xarray.xr12c7.q)=0 v(xcore.xarray.xr12c8.q)=0
+ v(xcore.xarray.xr12c9.q)=0 v(xcore.xarray.xr12c10.q)=0 v(xcore.xarray.xr12c11.q)=0
+ v(xcore.xarray.xr12c12.q)=0 v(xcore.xarray.xr12c13.q)=0 v(xcore.xarray.xr12c14.q)=0
+ v(xcore.xarray.xr12c15.q)=0
.ic v(xcore.xarray.xr13c0.q)=0 v(xcore.xarray.xr13c1.q)=0 v(xcore.xarray.xr13c2.q)=0
+ v(xcore.xarray.xr13c3.q)=0 v(xcore.xarray.xr13c4.q)=0 v(xcore.xarray.xr13c5.q)=0
+ v(xcore.xarray.xr13c6.q)=0 v(xcore.xarray.xr13c7.q)=0 v(xcore.xarray.xr13c8.q)=0
+ v(xcore.xarray.xr13c9.q)=0 v(xcore.xarray.xr13c10.q)=0 v(xcore.xarray.xr13c11.q)=0
+ v(xcore.xarray.xr13c12.q)=0 v(xcore.xarray.xr13c13.q)=0 v(xcore.xarray.xr13c14.q)=0
+ v(xcore.xarray.xr13c15.q)=0
.ic v(xcore.xarray.xr14c0.q)=0 v(xcore.xarray.xr14c1.q)=0 v(xcore.xarray.xr14c2.q)=0
+ v(xcore.xarray.xr14c3.q)=0 v(xcore.xarray.xr14c4.q)=0 v(xcore.xarray.xr14c5.q)=0
+ v(xcore.xarray.xr14c6.q)=0 v(xcore.xarray.xr14c7.q)=0 v(xcore.xarray.xr14c8.q)=0
+ v(xcore.xarray.xr14c9.q)=0 v(xcore.xarray.xr14c10.q)=0 v(xcore.xarray.xr14c11.q)=0
+ v(xcore.xarray.xr14c12.q)=0 v(xcore.xarray.xr14c13.q)=0 v(xcore.xarray.xr14c14.q)=0
+ v(xcore.xarray.xr14c15.q)=0
.ic v(xcore.xarray.xr15c0.q)=0 v(xcore.xarray.xr15c1.q)=0 v(xcore.xarray.xr15c2.q)=0
+ v(xcore.xarray.xr15c3.q)=0 v(xcore.xarray.xr15c4.q)=0 v(xcore.xarray.xr15c5.q)=0
+ v(xcore.xarray.xr15c6.q)=0 v(xcore.xarray.xr15c7.q)=0 v(xcore.xarray.xr15c8.q)=0
+ v(xcore.xarray.xr15c9.q)=0 v(xcore.xarray.xr15c10.q)=0 v(xcore.xarray.xr15c11.q)=0
+ v(xcore.xarray.xr15c12.q)=0 v(xcore.xarray.xr15c13.q)=0 v(xcore.xarray.xr15c14.q)=0
+ v(xcore.xarray.xr15c15.q)=0

.save v(sae) v(bl6) v(blb6) v(q6) v(bl7) v(blb7) v(q7) v(bl10) v(blb10) v(q10) v(bl11) v(blb11)
+ v(q11) v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11)
+ v(wl12) v(wl13) v(wl14) v(wl15) v(xcore.xsense0.drain_bl) v(xcore.xsense0.drain_blb)
+ v(xcore.xsense0.out_bl) v(xcore.xsense0.out_blb) v(xcore.xsense0.latch_q)
+ v(xcore.xsense0.latch_qb) v(xcore.xsense1.drain_bl) v(xcore.xsense1.drain_blb)
+ v(xcore.xsense1.out_bl) v(xcore.xsense1.out_blb) v(xcore.xsense1.latch_q)
+ v(xcore.xsense1.latch_qb) v(xcore.xsense2.drain_bl) v(xcore.xsense2.drain_blb)
+ v(xcore.xsense2.out_bl) v(xcore.xsense2.out_blb) v(xcore.xsense2.latch_q)
+ v(xcore.xsense2.latch_qb) v(xcore.xsense3.drain_bl) v(xcore.xsense3.drain_blb)
+ v(xcore.xsense3.out_bl) v(xcore.xsense3.out_blb) v(xcore.xsense3.latch_q)
+ v(xcore.xsense3.latch_qb) v(xcore.xsense4.drain_bl) v(xcore.xsense4.drain_blb)
+ v(xcore.xsense4.out_bl) v(xcore.xsense4.out_blb) v(xcore.xsense4.latch_q)
+ v(xcore.xsense4.latch_qb) v(xcore.xsense5.drain_bl) v(xcore.xsense5.drain_blb)
+ v(xcore.xsense5.out_bl) v(xcore.xsense5.out_blb) v(xcore.xsense5.latch_q)
+ v(xcore.xsense5.latch_qb) v(xcore.xsense6.drain_bl) v(xcore.xsense6.drain_blb)
+ v(xcore.xsense6.out_bl) v(xcore.xsense6.out_blb) v(xcore.xsense6.latch_q)
+ v(xcore.xsense6.latch_qb) v(xcore.xsense7.drain_bl) v(xcore.xsense7.drain_blb)
+ v(xcore.xsense7.out_bl) v(xcore.xsense7.out_blb) v(xcore.xsense7.latch_q)
+ v(xcore.xsense7.latch_qb) v(xcore.xsense8.drain_bl) v(xcore.xsense8.drain_blb)
+ v(xcore.xsense8.out_bl) v(xcore.xsense8.out_blb) v(xcore.xsense8.latch_q)
+ v(xcore.xsense8.latch_qb) v(xcore.xsense9.drain_bl) v(xcore.xsense9.drain_blb)
+ v(xcore.xsense9.out_bl) v(xcore.xsense9.out_blb) v(xcore.xsense9.latch_q)
+ v(xcore.xsense9.latch_qb) v(xcore.xsense10.drain_bl) v(xcore.xsense10.drain_blb)
+ v(xcore.xsense10.out_bl) v(xcore.xsense10.out_blb) v(xcore.xsense10.latch_q)
+ v(xcore.xsense10.latch_qb) v(xcore.xsense11.drain_bl) v(xcore.xsense11.drain_blb)
+ v(xcore.xsense11.out_bl) v(xcore.xsense11.out_blb) v(xcore.xsense11.latch_q)
+ v(xcore.xsense11.latch_qb) v(xcore.xsense12.drain_bl) v(xcore.xsense12.drain_blb)
+ v(xcore.xsense12.out_bl) v(xcore.xsense12.out_blb) v(xcore.xsense12.latch_q)
+ v(xcore.xsense12.latch_qb) v(xcore.xsense13.drain_bl) v(xcore.xsense13.drain_blb)
+ v(xcore.xsense13.out_bl) v(xcore.xsense13.out_blb) v(xcore.xsense13.latch_q)
+ v(xcore.xsense13.latch_qb) v(xcore.xsense14.drain_bl) v(xcore.xsense14.drain_blb)
+ v(xcore.xsense14.out_bl) v(xcore.xsense14.out_blb) v(xcore.xsense14.latch_q)
+ v(xcore.xsense14.latch_qb) v(xcore.xsense15.drain_bl) v(xcore.xsense15.drain_blb)
+ v(xcore.xsense15.out_bl) v(xcore.xsense15.out_blb) v(xcore.xsense15.latch_q)
+ v(xcore.xsense15.latch_qb) v(xcore.xsense6.tail) v(xcore.xsense10.tail) v(xcore.xarray.xr0c6.q)
+ v(xcore.xarray.xr0c6.qb) v(xcore.xarray.xr1c6.q) v(xcore.xarray.xr1c6.qb) v(xcore.xarray.xr2c6.q)
+ v(xcore.xarray.xr2c6.qb) v(xcore.xarray.xr3c6.q) v(xcore.xarray.xr3c6.qb) v(xcore.xarray.xr4c6.q)
+ v(xcore.xarray.xr4c6.qb) v(xcore.xarray.xr5c6.q) v(xcore.xarray.xr5c6.qb) v(xcore.xarray.xr6c6.q)
+ v(xcore.xarray.xr6c6.qb) v(xcore.xarray.xr7c6.q) v(xcore.xarray.xr7c6.qb) v(xcore.xarray.xr8c6.q)
+ v(xcore.xarray.xr8c6.qb) v(xcore.xarray.xr9c6.q) v(xcore.xarray.xr9c6.qb)
+ v(xcore.xarray.xr10c6.q) v(xcore.xarray.xr10c6.qb) v(xcore.xarray.xr11c6.q)
+ v(xcore.xarray.xr11c6.qb) v(xcore.xarray.xr12c6.q) v(xcore.xarray.xr12c6.qb)
+ v(xcore.xarray.xr13c6.q) v(xcore.xarray.xr13c6.qb) v(xcore.xarray.xr14c6.q)
+ v(xcore.xarray.xr14c6.qb) v(xcore.xarray.xr15c6.q) v(xcore.xarray.xr15c6.qb)
+ v(xcore.xarray.xr0c7.q) v(xcore.xarray.xr0c7.qb) v(xcore.xarray.xr1c7.q) v(xcore.xarray.xr1c7.qb)
+ v(xcore.xarray.xr2c7.q) v(xcore.xarray.xr2c7.qb) v(xcore.xarray.xr3c7.q) v(xcore.xarray.xr3c7.qb)
+ v(xcore.xarray.xr4c7.q) v(xcore.xarray.xr4c7.qb) v(xcore.xarray.xr5c7.q) v(xcore.xarray.xr5c7.qb)
+ v(xcore.xarray.xr6c7.q) v(xcore.xarray.xr6c7.qb) v(xcore.xarray.xr7c7.q) v(xcore.xarray.xr7c7.qb)
+ v(xcore.xarray.xr8c7.q) v(xcore.xarray.xr8c7.qb) v(xcore.xarray.xr9c7.q) v(xcore.xarray.xr9c7.qb)
+ v(xcore.xarray.xr10c7.q) v(xcore.xarray.xr10c7.qb) v(xcore.xarray.xr11c7.q)
+ v(xcore.xarray.xr11c7.qb) v(xcore.xarray.xr12c7.q) v(xcore.xarray.xr12c7.qb)
+ v(xcore.xarray.xr13c7.q) v(xcore.xarray.xr13c7.qb) v(xcore.xarray.xr14c7.q)
+ v(xcore.xarray.xr14c7.qb) v(xcore.xarray.xr15c7.q) v(xcore.xarray.xr15c7.qb)
+ v(xcore.xarray.xr0c10.q) v(xcore.xarray.xr0c10.qb) v(xcore.xarray.xr1c10.q)
+ v(xcore.xarray.xr1c10.qb) v(xcore.xarray.xr2c10.q) v(xcore.xarray.xr2c10.qb)
+ v(xcore.xarray.xr3c10.q) v(xcore.xarray.xr3c10.qb) v(xcore.xarray.xr4c10.q)
+ v(xcore.xarray.xr4c10.qb) v(xcore.xarray.xr5c10.q) v(xcore.xarray.xr5c10.qb)
+ v(xcore.xarray.xr6c10.q) v(xcore.xarray.xr6c10.qb) v(xcore.xarray.xr7c10.q)
+ v(xcore.xarray.xr7c10.qb) v(xcore.xarray.xr8c10.q) v(xcore.xarray.xr8c10.qb)
+ v(xcore.xarray.xr9c10.q) v(xcore.xarray.xr9c10.qb) v(xcore.xarray.xr10c10.q)
+ v(xcore.xarray.xr10c10.qb) v(xcore.xarray.xr11c10.q) v(xcore.xarray.xr11c10.qb)
+ v(xcore.xarray.xr12c10.q) v(xcore.xarray.xr12c10.qb) v(xcore.xarray.xr13c10.q)
+ v(xcore.xarray.xr13c10.qb) v(xcore.xarray.xr14c10.q) v(xcore.xarray.xr14c10.qb)
+ v(xcore.xarray.xr15c10.q) v(xcore.xarray.xr15c10.qb) v(xcore.xarray.xr0c11.q)
+ v(xcore.xarray.xr0c11.qb) v(xcore.xarray.xr1c11.q) v(xcore.xarray.xr1c11.qb)
+ v(xcore.xarray.xr2c11.q) v(xcore.xarray.xr2c11.qb) v(xcore.xarray.xr3c11.q)
+ v(xcore.xarray.xr3c11.qb) v(xcore.xarray.xr4c11.q) v(xcore.xarray.xr4c11.qb)
+ v(xcore.xarray.xr5c11.q) v(xcore.xarray.xr5c11.qb) v(xcore.xarray.xr6c11.q)
+ v(xcore.xarray.xr6c11.qb) v(xcore.xarray.xr7c11.q) v(xcore.xarray.xr7c11.qb)
+ v(xcore.xarray.xr8c11.q) v(xcore.xarray.xr8c11.qb) v(xcore.xarray.xr9c11.q)
+ v(xcore.xarray.xr9c11.qb) v(xcore.xarray.xr10c11.q) v(xcore.xarray.xr10c11.qb)
+ v(xcore.xarray.xr11c11.q) v(xcore.xarray.xr11c11.qb) v(xcore.xarray.xr12c11.q)
+ v(xcore.xarray.xr12c11.qb) v(xcore.xarray.xr13c11.q) v(xcore.xarray.xr13c11.qb)
+ v(xcore.xarray.xr14c11.q) v(xcore.xarray.xr14c11.qb) v(xcore.xarray.xr15c11.q)
+ v(xcore.xarray.xr15c11.qb)

.control
let low = 0.1 * supply
let high = 0.9 * supply
let half = 0.5 * supply
let reset = 0.99 * supply
let range = 0.00256
let steps = 8
let runs = 0
let broken = 0

* Bisect both columns in the same runs, from 2.56 mV a side to 0.02 mV. A column still
* unresolved at the end of its window sits on its trip point and keeps that step's input.
let lo6 = -range
let hi6 = range
let lo10 = -range
let hi10 = range
let done6 = 0
let done10 = 0
let at_lo6 = 99
let at_hi6 = 99
let at_lo10 = 99
let at_hi10 = 99
let in6 = 0
let in10 = 0
dowhile runs < steps
  if done6 = 0
    let in6 = (lo6 + hi6) / 2
  end
  if done10 = 0
    let in10 = (lo10 + hi10) / 2
  end

  * hold the higher line at VDD and the other one lower by the input
  let drop = abs(in6)
  if in6 > 0
    alter vbldrop6 dc = 0
    alter vblbdrop6 dc = $&drop
  else
    alter vbldrop6 dc = $&drop
    alter vblbdrop6 dc = 0
  end
  let drop = abs(in10)
  if in10 > 0
    alter vbldrop10 dc = 0
    alter vblbdrop10 dc = $&drop
  else
    alter vbldrop10 dc = $&drop
    alter vblbdrop10 dc = 0
  end
  * At most 10 ps a step. At 20 ps and 50 ps the figure moved by 0.04 to 0.05 mV.
  tran 10p 3.05n 0 10p
  let last = length(time) - 1

  * Count the reset nodes away from VDD before the reads start. A read pulls its amplifier's
  * drain on the falling side about 17 mV down through the input device, so only the sensed
  * amplifiers are checked again just before SAE.
  let drift = 0 * v(sae)
  let drift = drift + (v(xcore.xsense0.drain_bl) lt reset) + (v(xcore.xsense0.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense0.out_bl) lt reset) + (v(xcore.xsense0.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense1.drain_bl) lt reset) + (v(xcore.xsense1.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense1.out_bl) lt reset) + (v(xcore.xsense1.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense2.drain_bl) lt reset) + (v(xcore.xsense2.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense2.out_bl) lt reset) + (v(xcore.xsense2.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense3.drain_bl) lt reset) + (v(xcore.xsense3.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense3.out_bl) lt reset) + (v(xcore.xsense3.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense4.drain_bl) lt reset) + (v(xcore.xsense4.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense4.out_bl) lt reset) + (v(xcore.xsense4.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense5.drain_bl) lt reset) + (v(xcore.xsense5.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense5.out_bl) lt reset) + (v(xcore.xsense5.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense6.drain_bl) lt reset) + (v(xcore.xsense6.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense6.out_bl) lt reset) + (v(xcore.xsense6.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense7.drain_bl) lt reset) + (v(xcore.xsense7.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense7.out_bl) lt reset) + (v(xcore.xsense7.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense8.drain_bl) lt reset) + (v(xcore.xsense8.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense8.out_bl) lt reset) + (v(xcore.xsense8.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense9.drain_bl) lt reset) + (v(xcore.xsense9.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense9.out_bl) lt reset) + (v(xcore.xsense9.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense10.drain_bl) lt reset) + (v(xcore.xsense10.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense10.out_bl) lt reset) + (v(xcore.xsense10.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense11.drain_bl) lt reset) + (v(xcore.xsense11.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense11.out_bl) lt reset) + (v(xcore.xsense11.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense12.drain_bl) lt reset) + (v(xcore.xsense12.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense12.out_bl) lt reset) + (v(xcore.xsense12.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense13.drain_bl) lt reset) + (v(xcore.xsense13.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense13.out_bl) lt reset) + (v(xcore.xsense13.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense14.drain_bl) lt reset) + (v(xcore.xsense14.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense14.out_bl) lt reset) + (v(xcore.xsense14.out_blb) lt reset)
  let drift = drift + (v(xcore.xsense15.drain_bl) lt reset) + (v(xcore.xsense15.drain_blb) lt reset)
  let drift = drift + (v(xcore.xsense15.out_bl) lt reset) + (v(xcore.xsense15.out_blb) lt reset)
  let reset_before_reads = -1
  meas tran reset_before_reads find drift at=0.58n > /dev/null
  if reset_before_reads ne 0
    echo "run $&runs has $&reset_before_reads reset nodes away from VDD before the reads"
    let broken = 1
  end

  * count the sensed reset nodes, latches, wordlines and cells away from their state before SAE
  let away = 0 * v(sae)
  let away = away + (v(xcore.xsense6.drain_bl) lt reset) + (v(xcore.xsense6.drain_blb) lt reset)
  let away = away + (v(xcore.xsense6.out_bl) lt reset) + (v(xcore.xsense6.out_blb) lt reset)
  let away = away + (v(xcore.xsense6.tail) lt v(bl6) - 0.1) + (v(xcore.xsense6.tail) lt v(blb6) - 0.1)
  let away = away + (v(xcore.xsense10.drain_bl) lt reset) + (v(xcore.xsense10.drain_blb) lt reset)
  let away = away + (v(xcore.xsense10.out_bl) lt reset) + (v(xcore.xsense10.out_blb) lt reset)
  let away = away + (v(xcore.xsense10.tail) lt v(bl10) - 0.1) + (v(xcore.xsense10.tail) lt v(blb10) - 0.1)
  let away = away + (v(xcore.xsense0.latch_q) gt low) + (v(xcore.xsense0.latch_qb) lt high) + (v(xcore.xsense1.latch_q) gt low) + (v(xcore.xsense1.latch_qb) lt high)
  let away = away + (v(xcore.xsense2.latch_q) gt low) + (v(xcore.xsense2.latch_qb) lt high) + (v(xcore.xsense3.latch_q) gt low) + (v(xcore.xsense3.latch_qb) lt high)
  let away = away + (v(xcore.xsense4.latch_q) gt low) + (v(xcore.xsense4.latch_qb) lt high) + (v(xcore.xsense5.latch_q) gt low) + (v(xcore.xsense5.latch_qb) lt high)
  let away = away + (v(xcore.xsense6.latch_q) gt low) + (v(xcore.xsense6.latch_qb) lt high) + (v(xcore.xsense7.latch_q) gt low) + (v(xcore.xsense7.latch_qb) lt high)
  let away = away + (v(xcore.xsense8.latch_q) gt low) + (v(xcore.xsense8.latch_qb) lt high) + (v(xcore.xsense9.latch_q) gt low) + (v(xcore.xsense9.latch_qb) lt high)
  let away = away + (v(xcore.xsense10.latch_q) gt low) + (v(xcore.xsense10.latch_qb) lt high) + (v(xcore.xsense11.latch_q) gt low) + (v(xcore.xsense11.latch_qb) lt high)
  let away = away + (v(xcore.xsense12.latch_q) gt low) + (v(xcore.xsense12.latch_qb) lt high) + (v(xcore.xsense13.latch_q) gt low) + (v(xcore.xsense13.latch_qb) lt high)
  let away = away + (v(xcore.xsense14.latch_q) gt low) + (v(xcore.xsense14.latch_qb) lt high) + (v(xcore.xsense15.latch_q) gt low) + (v(xcore.xsense15.latch_qb) lt high)
  let away = away + (v(wl0) gt low) + (v(wl1) gt low) + (v(wl2) gt low) + (v(wl3) gt low)
  let away = away + (v(wl4) gt low) + (v(wl5) gt low) + (v(wl6) gt low) + (v(wl7) gt low)
  let away = away + (v(wl8) gt low) + (v(wl9) gt low) + (v(wl10) gt low) + (v(wl11) gt low)
  let away = away + (v(wl12) gt low) + (v(wl13) gt low) + (v(wl14) gt low) + (v(wl15) gt low)
  let away = away + (v(xcore.xarray.xr0c6.q) gt low) + (v(xcore.xarray.xr0c6.qb) lt high) + (v(xcore.xarray.xr1c6.q) gt low) + (v(xcore.xarray.xr1c6.qb) lt high)
  let away = away + (v(xcore.xarray.xr2c6.q) gt low) + (v(xcore.xarray.xr2c6.qb) lt high) + (v(xcore.xarray.xr3c6.q) gt low) + (v(xcore.xarray.xr3c6.qb) lt high)
  let away = away + (v(xcore.xarray.xr4c6.q) gt low) + (v(xcore.xarray.xr4c6.qb) lt high) + (v(xcore.xarray.xr5c6.q) gt low) + (v(xcore.xarray.xr5c6.qb) lt high)
  let away = away + (v(xcore.xarray.xr6c6.q) gt low) + (v(xcore.xarray.xr6c6.qb) lt high) + (v(xcore.xarray.xr7c6.q) gt low) + (v(xcore.xarray.xr7c6.qb) lt high)
  let away = away + (v(xcore.xarray.xr8c6.q) gt low) + (v(xcore.xarray.xr8c6.qb) lt high) + (v(xcore.xarray.xr9c6.q) gt low) + (v(xcore.xarray.xr9c6.qb) lt high)
  let away = away + (v(xcore.xarray.xr10c6.q) gt low) + (v(xcore.xarray.xr10c6.qb) lt high) + (v(xcore.xarray.xr11c6.q) gt low) + (v(xcore.xarray.xr11c6.qb) lt high)
  let away = away + (v(xcore.xarray.xr12c6.q) gt low) + (v(xcore.xarray.xr12c6.qb) lt high) + (v(xcore.xarray.xr13c6.q) gt low) + (v(xcore.xarray.xr13c6.qb) lt high)
  let away = away + (v(xcore.xarray.xr14c6.q) gt low) + (v(xcore.xarray.xr14c6.qb) lt high) + (v(xcore.xarray.xr15c6.q) gt low) + (v(xcore.xarray.xr15c6.qb) lt high)
  let away = away + (v(xcore.xarray.xr0c7.q) gt low) + (v(xcore.xarray.xr0c7.qb) lt high) + (v(xcore.xarray.xr1c7.q) gt low) + (v(xcore.xarray.xr1c7.qb) lt high)
  let away = away + (v(xcore.xarray.xr2c7.q) gt low) + (v(xcore.xarray.xr2c7.qb) lt high) + (v(xcore.xarray.xr3c7.q) gt low) + (v(xcore.xarray.xr3c7.qb) lt high)
  let away = away + (v(xcore.xarray.xr4c7.q) gt low) + (v(xcore.xarray.xr4c7.qb) lt high) + (v(xcore.xarray.xr5c7.q) gt low) + (v(xcore.xarray.xr5c7.qb) lt high)
  let away = away + (v(xcore.xarray.xr6c7.q) gt low) + (v(xcore.xarray.xr6c7.qb) lt high) + (v(xcore.xarray.xr7c7.q) gt low) + (v(xcore.xarray.xr7c7.qb) lt high)
  let away = away + (v(xcore.xarray.xr8c7.q) gt low) + (v(xcore.xarray.xr8c7.qb) lt high) + (v(xcore.xarray.xr9c7.q) gt low) + (v(xcore.xarray.xr9c7.qb) lt high)
  let away = away + (v(xcore.xarray.xr10c7.q) gt low) + (v(xcore.xarray.xr10c7.qb) lt high) + (v(xcore.xarray.xr11c7.q) gt low) + (v(xcore.xarray.xr11c7.qb) lt high)
  let away = away + (v(xcore.xarray.xr12c7.q) gt low) + (v(xcore.xarray.xr12c7.qb) lt high) + (v(xcore.xarray.xr13c7.q) gt low) + (v(xcore.xarray.xr13c7.qb) lt high)
  let away = away + (v(xcore.xarray.xr14c7.q) gt low) + (v(xcore.xarray.xr14c7.qb) lt high) + (v(xcore.xarray.xr15c7.q) gt low) + (v(xcore.xarray.xr15c7.qb) lt high)
  let away = away + (v(xcore.xarray.xr0c10.q) gt low) + (v(xcore.xarray.xr0c10.qb) lt high) + (v(xcore.xarray.xr1c10.q) gt low) + (v(xcore.xarray.xr1c10.qb) lt high)
  let away = away + (v(xcore.xarray.xr2c10.q) gt low) + (v(xcore.xarray.xr2c10.qb) lt high) + (v(xcore.xarray.xr3c10.q) gt low) + (v(xcore.xarray.xr3c10.qb) lt high)
  let away = away + (v(xcore.xarray.xr4c10.q) gt low) + (v(xcore.xarray.xr4c10.qb) lt high) + (v(xcore.xarray.xr5c10.q) gt low) + (v(xcore.xarray.xr5c10.qb) lt high)
  let away = away + (v(xcore.xarray.xr6c10.q) gt low) + (v(xcore.xarray.xr6c10.qb) lt high) + (v(xcore.xarray.xr7c10.q) gt low) + (v(xcore.xarray.xr7c10.qb) lt high)
  let away = away + (v(xcore.xarray.xr8c10.q) gt low) + (v(xcore.xarray.xr8c10.qb) lt high) + (v(xcore.xarray.xr9c10.q) gt low) + (v(xcore.xarray.xr9c10.qb) lt high)
  let away = away + (v(xcore.xarray.xr10c10.q) gt low) + (v(xcore.xarray.xr10c10.qb) lt high) + (v(xcore.xarray.xr11c10.q) gt low) + (v(xcore.xarray.xr11c10.qb) lt high)
  let away = away + (v(xcore.xarray.xr12c10.q) gt low) + (v(xcore.xarray.xr12c10.qb) lt high) + (v(xcore.xarray.xr13c10.q) gt low) + (v(xcore.xarray.xr13c10.qb) lt high)
  let away = away + (v(xcore.xarray.xr14c10.q) gt low) + (v(xcore.xarray.xr14c10.qb) lt high) + (v(xcore.xarray.xr15c10.q) gt low) + (v(xcore.xarray.xr15c10.qb) lt high)
  let away = away + (v(xcore.xarray.xr0c11.q) gt low) + (v(xcore.xarray.xr0c11.qb) lt high) + (v(xcore.xarray.xr1c11.q) gt low) + (v(xcore.xarray.xr1c11.qb) lt high)
  let away = away + (v(xcore.xarray.xr2c11.q) gt low) + (v(xcore.xarray.xr2c11.qb) lt high) + (v(xcore.xarray.xr3c11.q) gt low) + (v(xcore.xarray.xr3c11.qb) lt high)
  let away = away + (v(xcore.xarray.xr4c11.q) gt low) + (v(xcore.xarray.xr4c11.qb) lt high) + (v(xcore.xarray.xr5c11.q) gt low) + (v(xcore.xarray.xr5c11.qb) lt high)
  let away = away + (v(xcore.xarray.xr6c11.q) gt low) + (v(xcore.xarray.xr6c11.qb) lt high) + (v(xcore.xarray.xr7c11.q) gt low) + (v(xcore.xarray.xr7c11.qb) lt high)
  let away = away + (v(xcore.xarray.xr8c11.q) gt low) + (v(xcore.xarray.xr8c11.qb) lt high) + (v(xcore.xarray.xr9c11.q) gt low) + (v(xcore.xarray.xr9c11.qb) lt high)
  let away = away + (v(xcore.xarray.xr10c11.q) gt low) + (v(xcore.xarray.xr10c11.qb) lt high) + (v(xcore.xarray.xr11c11.q) gt low) + (v(xcore.xarray.xr11c11.qb) lt high)
  let away = away + (v(xcore.xarray.xr12c11.q) gt low) + (v(xcore.xarray.xr12c11.qb) lt high) + (v(xcore.xarray.xr13c11.q) gt low) + (v(xcore.xarray.xr13c11.qb) lt high)
  let away = away + (v(xcore.xarray.xr14c11.q) gt low) + (v(xcore.xarray.xr14c11.qb) lt high) + (v(xcore.xarray.xr15c11.q) gt low) + (v(xcore.xarray.xr15c11.qb) lt high)
  let away_before = -1
  meas tran away_before find away at=0.8n > /dev/null
  if away_before ne 0
    echo "run $&runs has $&away_before nodes away from their state before SAE"
    let broken = 1
  end

  * column 6 with column 7 reading BL low: line levels, the read beside it, the decision
  let bl_held = -99
  let blb_held = -99
  let bl_sense = -99
  let blb_sense = -99
  let read_low = -99
  let read_high = -99
  let apart_early = -1
  let apart_late = -1
  meas tran bl_held find v(bl6) at=0.58n > /dev/null
  meas tran blb_held find v(blb6) at=0.58n > /dev/null
  meas tran bl_sense find v(bl6) when v(sae)=$&low rise=1 > /dev/null
  meas tran blb_sense find v(blb6) when v(sae)=$&low rise=1 > /dev/null
  meas tran read_low find v(bl7) when v(sae)=$&low rise=1 > /dev/null
  meas tran read_high find v(blb7) when v(sae)=$&low rise=1 > /dev/null
  let apart = abs(v(xcore.xsense6.out_bl) - v(xcore.xsense6.out_blb))
  meas tran apart_early find apart at=2.25n > /dev/null
  meas tran apart_late find apart at=2.65n > /dev/null
  let sensed = bl_sense - blb_sense

  * The lines must be apart by the input within 2 mV when let go and within 50 mV of VDD at SAE.
  if abs(bl_sense - supply) > 0.05 or abs(blb_sense - supply) > 0.05
    echo "run $&runs column 6: a line lost its level"
    let broken = 1
  end
  if bl_held < -1 or blb_held < -1 or abs(bl_held - blb_held - in6) > 0.002
    echo "run $&runs column 6: the lines are not apart by the input"
    let broken = 1
  end

  * Column 7 must be 100 mV apart when SAE rises and end with its latch and Q at the value.
  let read_q = v(q7)[last]
  let read_latch = v(xcore.xsense7.latch_q)[last]
  let read_latch_b = v(xcore.xsense7.latch_qb)[last]
  let split_mv = (read_high - read_low) * 1000
  if read_low < -1 or read_high - read_low < 0.1
    echo "run $&runs column 7: the read line is $&split_mv mV below the other when SAE rises"
    let broken = 1
  end
  if read_q > low or read_latch > low or read_latch_b < high
    echo "run $&runs column 7: the latch or Q did not take the value read"
    let broken = 1
  end

  * A step is unresolved when the outputs are within half the supply of each other 1.8 ns
  * after SAE. A resolved step must end with the latch at its rails and Q at the latch's value.
  * A step whose outputs came apart only in the last 0.4 ns, with its latch not settled by the
  * end, sits on its trip point as well.
  let q_end = v(xcore.xsense6.latch_q)[last]
  let qb_end = v(xcore.xsense6.latch_qb)[last]
  let out_end = v(q6)[last]
  let decision = 0
  if out_end > half
    let decision = 1
  end
  let settled = 1
  if (q_end > low and q_end < high) or (qb_end > low and qb_end < high) or (out_end > low and out_end < high)
    let settled = 0
  end
  if apart_early < 0 or apart_late < 0
    echo "run $&runs column 6: the outputs were not measured"
    let broken = 1
  end
  let resolved = 1
  if apart_late < half
    let resolved = 0
  end
  if resolved = 1 and settled = 0
    if apart_early < half
      let resolved = 0
    else
      echo "run $&runs column 6: resolved, but the latch or Q is off its rails"
      let broken = 1
    end
  end
  if resolved = 1 and settled = 1
    if (q_end > half) ne decision or (qb_end > half) eq decision
      echo "run $&runs column 6: the latch disagrees with Q"
      let broken = 1
    end
  end
  let input_mv = in6 * 1000
  let sensed_mv = sensed * 1000
  echo "run $&runs column 6 drop $&input_mv mV input $&sensed_mv mV decision $&decision resolved $&resolved"
  if done6 = 0 and resolved = 0
    let done6 = 1
    let at_lo6 = sensed
    let at_hi6 = sensed
    echo "run $&runs column 6 unresolved, trip point taken at $&sensed_mv mV"
  end
  if done6 = 0 and resolved = 1
    if decision = 1
      let hi6 = in6
      let at_hi6 = sensed
    else
      let lo6 = in6
      let at_lo6 = sensed
    end
  end

  * column 10 with column 11 reading BLB low: line levels, the read beside it, the decision
  let bl_held = -99
  let blb_held = -99
  let bl_sense = -99
  let blb_sense = -99
  let read_low = -99
  let read_high = -99
  let apart_early = -1
  let apart_late = -1
  meas tran bl_held find v(bl10) at=0.58n > /dev/null
  meas tran blb_held find v(blb10) at=0.58n > /dev/null
  meas tran bl_sense find v(bl10) when v(sae)=$&low rise=1 > /dev/null
  meas tran blb_sense find v(blb10) when v(sae)=$&low rise=1 > /dev/null
  meas tran read_low find v(blb11) when v(sae)=$&low rise=1 > /dev/null
  meas tran read_high find v(bl11) when v(sae)=$&low rise=1 > /dev/null
  let apart = abs(v(xcore.xsense10.out_bl) - v(xcore.xsense10.out_blb))
  meas tran apart_early find apart at=2.25n > /dev/null
  meas tran apart_late find apart at=2.65n > /dev/null
  let sensed = bl_sense - blb_sense

  * The lines must be apart by the input within 2 mV when let go and within 50 mV of VDD at SAE.
  if abs(bl_sense - supply) > 0.05 or abs(blb_sense - supply) > 0.05
    echo "run $&runs column 10: a line lost its level"
    let broken = 1
  end
  if bl_held < -1 or blb_held < -1 or abs(bl_held - blb_held - in10) > 0.002
    echo "run $&runs column 10: the lines are not apart by the input"
    let broken = 1
  end

  * Column 11 must be 100 mV apart when SAE rises and end with its latch and Q at the value.
  let read_q = v(q11)[last]
  let read_latch = v(xcore.xsense11.latch_q)[last]
  let read_latch_b = v(xcore.xsense11.latch_qb)[last]
  let split_mv = (read_high - read_low) * 1000
  if read_low < -1 or read_high - read_low < 0.1
    echo "run $&runs column 11: the read line is $&split_mv mV below the other when SAE rises"
    let broken = 1
  end
  if read_q < high or read_latch < high or read_latch_b > low
    echo "run $&runs column 11: the latch or Q did not take the value read"
    let broken = 1
  end

  * A step is unresolved when the outputs are within half the supply of each other 1.8 ns
  * after SAE. A resolved step must end with the latch at its rails and Q at the latch's value.
  * A step whose outputs came apart only in the last 0.4 ns, with its latch not settled by the
  * end, sits on its trip point as well.
  let q_end = v(xcore.xsense10.latch_q)[last]
  let qb_end = v(xcore.xsense10.latch_qb)[last]
  let out_end = v(q10)[last]
  let decision = 0
  if out_end > half
    let decision = 1
  end
  let settled = 1
  if (q_end > low and q_end < high) or (qb_end > low and qb_end < high) or (out_end > low and out_end < high)
    let settled = 0
  end
  if apart_early < 0 or apart_late < 0
    echo "run $&runs column 10: the outputs were not measured"
    let broken = 1
  end
  let resolved = 1
  if apart_late < half
    let resolved = 0
  end
  if resolved = 1 and settled = 0
    if apart_early < half
      let resolved = 0
    else
      echo "run $&runs column 10: resolved, but the latch or Q is off its rails"
      let broken = 1
    end
  end
  if resolved = 1 and settled = 1
    if (q_end > half) ne decision or (qb_end > half) eq decision
      echo "run $&runs column 10: the latch disagrees with Q"
      let broken = 1
    end
  end
  let input_mv = in10 * 1000
  let sensed_mv = sensed * 1000
  echo "run $&runs column 10 drop $&input_mv mV input $&sensed_mv mV decision $&decision resolved $&resolved"
  if done10 = 0 and resolved = 0
    let done10 = 1
    let at_lo10 = sensed
    let at_hi10 = sensed
    echo "run $&runs column 10 unresolved, trip point taken at $&sensed_mv mV"
  end
  if done10 = 0 and resolved = 1
    if decision = 1
      let hi10 = in10
      let at_hi10 = sensed
    else
      let lo10 = in10
      let at_lo10 = sensed
    end
  end

  destroy $curplot
  let runs = runs + 1
  if broken = 1
    let runs = steps + 1
  end
end

* The figure is the line difference between the last two decisions, the worse of the columns.
if broken = 0 and at_lo6 < 1 and at_hi6 < 1 and at_lo10 < 1 and at_hi10 < 1
  let offset_bl_low = (at_lo6 + at_hi6) / 2 * 1000
  let offset_blb_low = (at_lo10 + at_hi10) / 2 * 1000
  let offset = offset_bl_low
  if abs(offset_blb_low) > abs(offset_bl_low)
    let offset = offset_blb_low
  end
  echo "offset_bl_low_mv = $&offset_bl_low"
  echo "offset_blb_low_mv = $&offset_blb_low"
  echo "offset_mv = $&offset"
else
  if broken = 0
    echo "no offset: the range of 2.56 mV a side did not hold the trip point"
  else
    echo "no offset: the state before SAE or a line's level was wrong"
  end
end
* CPU time of the run, which CI prints for each bench
rusage time
.endc
.end
