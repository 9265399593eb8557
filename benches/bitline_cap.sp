Bitline and wordline capacitance of the array by AC current

* supplies
* The supply net is not named VDD, as in the core's slice-load bench, where a net of that
* name was tied to a floating net of its own in a large run.
Vdd VSUPPLY 0 {vdd}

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
Rbl0 BL0 VSUPPLY 1k
Rblb0 BLB0 VSUPPLY 1k
Rbl8 BL8 VSUPPLY 1k
Rwl0 WL0 0 1k
Ibl0 0 BL0 dc 0 ac 0
Iblb0 0 BLB0 dc 0 ac 0
Ibl8 0 BL8 dc 0 ac 0
Iwl0 0 WL0 dc 0 ac 0

xarray BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15
+ BLB0 BLB1 BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15
+ WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSUPPLY 0 array

* every cell with q low
* An operating point with the cells at their midpoint would load the lines with the wrong
* junction bias, so the bench starts every cell at its rails and checks it there.
.nodeset v(xarray.xr0c0.q)=0 v(xarray.xr0c0.qb)={vdd} v(xarray.xr0c1.q)=0 v(xarray.xr0c1.qb)={vdd}
+ v(xarray.xr0c2.q)=0 v(xarray.xr0c2.qb)={vdd} v(xarray.xr0c3.q)=0 v(xarray.xr0c3.qb)={vdd}
+ v(xarray.xr0c4.q)=0 v(xarray.xr0c4.qb)={vdd} v(xarray.xr0c5.q)=0 v(xarray.xr0c5.qb)={vdd}
+ v(xarray.xr0c6.q)=0 v(xarray.xr0c6.qb)={vdd} v(xarray.xr0c7.q)=0 v(xarray.xr0c7.qb)={vdd}
+ v(xarray.xr0c8.q)=0 v(xarray.xr0c8.qb)={vdd} v(xarray.xr0c9.q)=0 v(xarray.xr0c9.qb)={vdd}
+ v(xarray.xr0c10.q)=0 v(xarray.xr0c10.qb)={vdd} v(xarray.xr0c11.q)=0 v(xarray.xr0c11.qb)={vdd}
+ v(xarray.xr0c12.q)=0 v(xarray.xr0c12.qb)={vdd} v(xarray.xr0c13.q)=0 v(xarray.xr0c13.qb)={vdd}
+ v(xarray.xr0c14.q)=0 v(xarray.xr0c14.qb)={vdd} v(xarray.xr0c15.q)=0 v(xarray.xr0c15.qb)={vdd}
.nodeset v(xarray.xr1c0.q)=0 v(xarray.xr1c0.qb)={vdd} v(xarray.xr1c1.q)=0 v(xarray.xr1c1.qb)={vdd}
+ v(xarray.xr1c2.q)=0 v(xarray.xr1c2.qb)={vdd} v(xarray.xr1c3.q)=0 v(xarray.xr1c3.qb)={vdd}
+ v(xarray.xr1c4.q)=0 v(xarray.xr1c4.qb)={vdd} v(xarray.xr1c5.q)=0 v(xarray.xr1c5.qb)={vdd}
+ v(xarray.xr1c6.q)=0 v(xarray.xr1c6.qb)={vdd} v(xarray.xr1c7.q)=0 v(xarray.xr1c7.qb)={vdd}
+ v(xarray.xr1c8.q)=0 v(xarray.xr1c8.qb)={vdd} v(xarray.xr1c9.q)=0 v(xarray.xr1c9.qb)={vdd}
+ v(xarray.xr1c10.q)=0 v(xarray.xr1c10.qb)={vdd} v(xarray.xr1c11.q)=0 v(xarray.xr1c11.qb)={vdd}
+ v(xarray.xr1c12.q)=0 v(xarray.xr1c12.qb)={vdd} v(xarray.xr1c13.q)=0 v(xarray.xr1c13.qb)={vdd}
+ v(xarray.xr1c14.q)=0 v(xarray.xr1c14.qb)={vdd} v(xarray.xr1c15.q)=0 v(xarray.xr1c15.qb)={vdd}
.nodeset v(xarray.xr2c0.q)=0 v(xarray.xr2c0.qb)={vdd} v(xarray.xr2c1.q)=0 v(xarray.xr2c1.qb)={vdd}
+ v(xarray.xr2c2.q)=0 v(xarray.xr2c2.qb)={vdd} v(xarray.xr2c3.q)=0 v(xarray.xr2c3.qb)={vdd}
+ v(xarray.xr2c4.q)=0 v(xarray.xr2c4.qb)={vdd} v(xarray.xr2c5.q)=0 v(xarray.xr2c5.qb)={vdd}
+ v(xarray.xr2c6.q)=0 v(xarray.xr2c6.qb)={vdd} v(xarray.xr2c7.q)=0 v(xarray.xr2c7.qb)={vdd}
+ v(xarray.xr2c8.q)=0 v(xarray.xr2c8.qb)={vdd} v(xarray.xr2c9.q)=0 v(xarray.xr2c9.qb)={vdd}
+ v(xarray.xr2c10.q)=0 v(xarray.xr2c10.qb)={vdd} v(xarray.xr2c11.q)=0 v(xarray.xr2c11.qb)={vdd}
+ v(xarray.xr2c12.q)=0 v(xarray.xr2c12.qb)={vdd} v(xarray.xr2c13.q)=0 v(xarray.xr2c13.qb)={vdd}
+ v(xarray.xr2c14.q)=0 v(xarray.xr2c14.qb)={vdd} v(xarray.xr2c15.q)=0 v(xarray.xr2c15.qb)={vdd}
.nodeset v(xarray.xr3c0.q)=0 v(xarray.xr3c0.qb)={vdd} v(xarray.xr3c1.q)=0 v(xarray.xr3c1.qb)={vdd}
+ v(xarray.xr3c2.q)=0 v(xarray.xr3c2.qb)={vdd} v(xarray.xr3c3.q)=0 v(xarray.xr3c3.qb)={vdd}
+ v(xarray.xr3c4.q)=0 v(xarray.xr3c4.qb)={vdd} v(xarray.xr3c5.q)=0 v(xarray.xr3c5.qb)={vdd}
+ v(xarray.xr3c6.q)=0 v(xarray.xr3c6.qb)={vdd} v(xarray.xr3c7.q)=0 v(xarray.xr3c7.qb)={vdd}
+ v(xarray.xr3c8.q)=0 v(xarray.xr3c8.qb)={vdd} v(xarray.xr3c9.q)=0 v(xarray.xr3c9.qb)={vdd}
+ v(xarray.xr3c10.q)=0 v(xarray.xr3c10.qb)={vdd} v(xarray.xr3c11.q)=0 v(xarray.xr3c11.qb)={vdd}
+ v(xarray.xr3c12.q)=0 v(xarray.xr3c12.qb)={vdd} v(xarray.xr3c13.q)=0 v(xarray.xr3c13.qb)={vdd}
+ v(xarray.xr3c14.q)=0 v(xarray.xr3c14.qb)={vdd} v(xarray.xr3c15.q)=0 v(xarray.xr3c15.qb)={vdd}
.nodeset v(xarray.xr4c0.q)=0 v(xarray.xr4c0.qb)={vdd} v(xarray.xr4c1.q)=0 v(xarray.xr4c1.qb)={vdd}
+ v(xarray.xr4c2.q)=0 v(xarray.xr4c2.qb)={vdd} v(xarray.xr4c3.q)=0 v(xarray.xr4c3.qb)={vdd}
+ v(xarray.xr4c4.q)=0 v(xarray.xr4c4.qb)={vdd} v(xarray.xr4c5.q)=0 v(xarray.xr4c5.qb)={vdd}
+ v(xarray.xr4c6.q)=0 v(xarray.xr4c6.qb)={vdd} v(xarray.xr4c7.q)=0 v(xarray.xr4c7.qb)={vdd}
+ v(xarray.xr4c8.q)=0 v(xarray.xr4c8.qb)={vdd} v(xarray.xr4c9.q)=0 v(xarray.xr4c9.qb)={vdd}
+ v(xarray.xr4c10.q)=0 v(xarray.xr4c10.qb)={vdd} v(xarray.xr4c11.q)=0 v(xarray.xr4c11.qb)={vdd}
+ v(xarray.xr4c12.q)=0 v(xarray.xr4c12.qb)={vdd} v(xarray.xr4c13.q)=0 v(xarray.xr4c13.qb)={vdd}
+ v(xarray.xr4c14.q)=0 v(xarray.xr4c14.qb)={vdd} v(xarray.xr4c15.q)=0 v(xarray.xr4c15.qb)={vdd}
.nodeset v(xarray.xr5c0.q)=0 v(xarray.xr5c0.qb)={vdd} v(xarray.xr5c1.q)=0 v(xarray.xr5c1.qb)={vdd}
+ v(xarray.xr5c2.q)=0 v(xarray.xr5c2.qb)={vdd} v(xarray.xr5c3.q)=0 v(xarray.xr5c3.qb)={vdd}
+ v(xarray.xr5c4.q)=0 v(xarray.xr5c4.qb)={vdd} v(xarray.xr5c5.q)=0 v(xarray.xr5c5.qb)={vdd}
+ v(xarray.xr5c6.q)=0 v(xarray.xr5c6.qb)={vdd} v(xarray.xr5c7.q)=0 v(xarray.xr5c7.qb)={vdd}
+ v(xarray.xr5c8.q)=0 v(xarray.xr5c8.qb)={vdd} v(xarray.xr5c9.q)=0 v(xarray.xr5c9.qb)={vdd}
+ v(xarray.xr5c10.q)=0 v(xarray.xr5c10.qb)={vdd} v(xarray.xr5c11.q)=0 v(xarray.xr5c11.qb)={vdd}
+ v(xarray.xr5c12.q)=0 v(xarray.xr5c12.qb)={vdd} v(xarray.xr5c13.q)=0 v(xarray.xr5c13.qb)={vdd}
+ v(xarray.xr5c14.q)=0 v(xarray.xr5c14.qb)={vdd} v(xarray.xr5c15.q)=0 v(xarray.xr5c15.qb)={vdd}
.nodeset v(xarray.xr6c0.q)=0 v(xarray.xr6c0.qb)={vdd} v(xarray.xr6c1.q)=0 v(xarray.xr6c1.qb)={vdd}
+ v(xarray.xr6c2.q)=0 v(xarray.xr6c2.qb)={vdd} v(xarray.xr6c3.q)=0 v(xarray.xr6c3.qb)={vdd}
+ v(xarray.xr6c4.q)=0 v(xarray.xr6c4.qb)={vdd} v(xarray.xr6c5.q)=0 v(xarray.xr6c5.qb)={vdd}
+ v(xarray.xr6c6.q)=0 v(xarray.xr6c6.qb)={vdd} v(xarray.xr6c7.q)=0 v(xarray.xr6c7.qb)={vdd}
+ v(xarray.xr6c8.q)=0 v(xarray.xr6c8.qb)={vdd} v(xarray.xr6c9.q)=0 v(xarray.xr6c9.qb)={vdd}
+ v(xarray.xr6c10.q)=0 v(xarray.xr6c10.qb)={vdd} v(xarray.xr6c11.q)=0 v(xarray.xr6c11.qb)={vdd}
+ v(xarray.xr6c12.q)=0 v(xarray.xr6c12.qb)={vdd} v(xarray.xr6c13.q)=0 v(xarray.xr6c13.qb)={vdd}
+ v(xarray.xr6c14.q)=0 v(xarray.xr6c14.qb)={vdd} v(xarray.xr6c15.q)=0 v(xarray.xr6c15.qb)={vdd}
.nodeset v(xarray.xr7c0.q)=0 v(xarray.xr7c0.qb)={vdd} v(xarray.xr7c1.q)=0 v(xarray.xr7c1.qb)={vdd}
+ v(xarray.xr7c2.q)=0 v(xarray.xr7c2.qb)={vdd} v(xarray.xr7c3.q)=0 v(xarray.xr7c3.qb)={vdd}
+ v(xarray.xr7c4.q)=0 v(xarray.xr7c4.qb)={vdd} v(xarray.xr7c5.q)=0 v(xarray.xr7c5.qb)={vdd}
+ v(xarray.xr7c6.q)=0 v(xarray.xr7c6.qb)={vdd} v(xarray.xr7c7.q)=0 v(xarray.xr7c7.qb)={vdd}
+ v(xarray.xr7c8.q)=0 v(xarray.xr7c8.qb)={vdd} v(xarray.xr7c9.q)=0 v(xarray.xr7c9.qb)={vdd}
+ v(xarray.xr7c10.q)=0 v(xarray.xr7c10.qb)={vdd} v(xarray.xr7c11.q)=0 v(xarray.xr7c11.qb)={vdd}
+ v(xarray.xr7c12.q)=0 v(xarray.xr7c12.qb)={vdd} v(xarray.xr7c13.q)=0 v(xarray.xr7c13.qb)={vdd}
+ v(xarray.xr7c14.q)=0 v(xarray.xr7c14.qb)={vdd} v(xarray.xr7c15.q)=0 v(xarray.xr7c15.qb)={vdd}
.nodeset v(xarray.xr8c0.q)=0 v(xarray.xr8c0.qb)={vdd} v(xarray.xr8c1.q)=0 v(xarray.xr8c1.qb)={vdd}
+ v(xarray.xr8c2.q)=0 v(xarray.xr8c2.qb)={vdd} v(xarray.xr8c3.q)=0 v(xarray.xr8c3.qb)={vdd}
+ v(xarray.xr8c4.q)=0 v(xarray.xr8c4.qb)={vdd} v(xarray.xr8c5.q)=0 v(xarray.xr8c5.qb)={vdd}
+ v(xarray.xr8c6.q)=0 v(xarray.xr8c6.qb)={vdd} v(xarray.xr8c7.q)=0 v(xarray.xr8c7.qb)={vdd}
+ v(xarray.xr8c8.q)=0 v(xarray.xr8c8.qb)={vdd} v(xarray.xr8c9.q)=0 v(xarray.xr8c9.qb)={vdd}
+ v(xarray.xr8c10.q)=0 v(xarray.xr8c10.qb)={vdd} v(xarray.xr8c11.q)=0 v(xarray.xr8c11.qb)={vdd}
+ v(xarray.xr8c12.q)=0 v(xarray.xr8c12.qb)={vdd} v(xarray.xr8c13.q)=0 v(xarray.xr8c13.qb)={vdd}
+ v(xarray.xr8c14.q)=0 v(xarray.xr8c14.qb)={vdd} v(xarray.xr8c15.q)=0 v(xarray.xr8c15.qb)={vdd}
.nodeset v(xarray.xr9c0.q)=0 v(xarray.xr9c0.qb)={vdd} v(xarray.xr9c1.q)=0 v(xarray.xr9c1.qb)={vdd}
+ v(xarray.xr9c2.q)=0 v(xarray.xr9c2.qb)={vdd} v(xarray.xr9c3.q)=0 v(xarray.xr9c3.qb)={vdd}
+ v(xarray.xr9c4.q)=0 v(xarray.xr9c4.qb)={vdd} v(xarray.xr9c5.q)=0 v(xarray.xr9c5.qb)={vdd}
+ v(xarray.xr9c6.q)=0 v(xarray.xr9c6.qb)={vdd} v(xarray.xr9c7.q)=0 v(xarray.xr9c7.qb)={vdd}
+ v(xarray.xr9c8.q)=0 v(xarray.xr9c8.qb)={vdd} v(xarray.xr9c9.q)=0 v(xarray.xr9c9.qb)={vdd}
+ v(xarray.xr9c10.q)=0 v(xarray.xr9c10.qb)={vdd} v(xarray.xr9c11.q)=0 v(xarray.xr9c11.qb)={vdd}
+ v(xarray.xr9c12.q)=0 v(xarray.xr9c12.qb)={vdd} v(xarray.xr9c13.q)=0 v(xarray.xr9c13.qb)={vdd}
+ v(xarray.xr9c14.q)=0 v(xarray.xr9c14.qb)={vdd} v(xarray.xr9c15.q)=0 v(xarray.xr9c15.qb)={vdd}
.nodeset v(xarray.xr10c0.q)=0 v(xarray.xr10c0.qb)={vdd} v(xarray.xr10c1.q)=0 v(xarray.xr10c1.qb)={vdd}
+ v(xarray.xr10c2.q)=0 v(xarray.xr10c2.qb)={vdd} v(xarray.xr10c3.q)=0 v(xarray.xr10c3.qb)={vdd}
+ v(xarray.xr10c4.q)=0 v(xarray.xr10c4.qb)={vdd} v(xarray.xr10c5.q)=0 v(xarray.xr10c5.qb)={vdd}
+ v(xarray.xr10c6.q)=0 v(xarray.xr10c6.qb)={vdd} v(xarray.xr10c7.q)=0 v(xarray.xr10c7.qb)={vdd}
+ v(xarray.xr10c8.q)=0 v(xarray.xr10c8.qb)={vdd} v(xarray.xr10c9.q)=0 v(xarray.xr10c9.qb)={vdd}
+ v(xarray.xr10c10.q)=0 v(xarray.xr10c10.qb)={vdd} v(xarray.xr10c11.q)=0 v(xarray.xr10c11.qb)={vdd}
+ v(xarray.xr10c12.q)=0 v(xarray.xr10c12.qb)={vdd} v(xarray.xr10c13.q)=0 v(xarray.xr10c13.qb)={vdd}
+ v(xarray.xr10c14.q)=0 v(xarray.xr10c14.qb)={vdd} v(xarray.xr10c15.q)=0 v(xarray.xr10c15.qb)={vdd}
.nodeset v(xarray.xr11c0.q)=0 v(xarray.xr11c0.qb)={vdd} v(xarray.xr11c1.q)=0 v(xarray.xr11c1.qb)={vdd}
+ v(xarray.xr11c2.q)=0 v(xarray.xr11c2.qb)={vdd} v(xarray.xr11c3.q)=0 v(xarray.xr11c3.qb)={vdd}
+ v(xarray.xr11c4.q)=0 v(xarray.xr11c4.qb)={vdd} v(xarray.xr11c5.q)=0 v(xarray.xr11c5.qb)={vdd}
+ v(xarray.xr11c6.q)=0 v(xarray.xr11c6.qb)={vdd} v(xarray.xr11c7.q)=0 v(xarray.xr11c7.qb)={vdd}
+ v(xarray.xr11c8.q)=0 v(xarray.xr11c8.qb)={vdd} v(xarray.xr11c9.q)=0 v(xarray.xr11c9.qb)={vdd}
+ v(xarray.xr11c10.q)=0 v(xarray.xr11c10.qb)={vdd} v(xarray.xr11c11.q)=0 v(xarray.xr11c11.qb)={vdd}
+ v(xarray.xr11c12.q)=0 v(xarray.xr11c12.qb)={vdd} v(xarray.xr11c13.q)=0 v(xarray.xr11c13.qb)={vdd}
+ v(xarray.xr11c14.q)=0 v(xarray.xr11c14.qb)={vdd} v(xarray.xr11c15.q)=0 v(xarray.xr11c15.qb)={vdd}
.nodeset v(xarray.xr12c0.q)=0 v(xarray.xr12c0.qb)={vdd} v(xarray.xr12c1.q)=0 v(xarray.xr12c1.qb)={vdd}
+ v(xarray.xr12c2.q)=0 v(xarray.xr12c2.qb)={vdd} v(xarray.xr12c3.q)=0 v(xarray.xr12c3.qb)={vdd}
+ v(xarray.xr12c4.q)=0 v(xarray.xr12c4.qb)={vdd} v(xarray.xr12c5.q)=0 v(xarray.xr12c5.qb)={vdd}
+ v(xarray.xr12c6.q)=0 v(xarray.xr12c6.qb)={vdd} v(xarray.xr12c7.q)=0 v(xarray.xr12c7.qb)={vdd}
+ v(xarray.xr12c8.q)=0 v(xarray.xr12c8.qb)={vdd} v(xarray.xr12c9.q)=0 v(xarray.xr12c9.qb)={vdd}
+ v(xarray.xr12c10.q)=0 v(xarray.xr12c10.qb)={vdd} v(xarray.xr12c11.q)=0 v(xarray.xr12c11.qb)={vdd}
+ v(xarray.xr12c12.q)=0 v(xarray.xr12c12.qb)={vdd} v(xarray.xr12c13.q)=0 v(xarray.xr12c13.qb)={vdd}
+ v(xarray.xr12c14.q)=0 v(xarray.xr12c14.qb)={vdd} v(xarray.xr12c15.q)=0 v(xarray.xr12c15.qb)={vdd}
.nodeset v(xarray.xr13c0.q)=0 v(xarray.xr13c0.qb)={vdd} v(xarray.xr13c1.q)=0 v(xarray.xr13c1.qb)={vdd}
+ v(xarray.xr13c2.q)=0 v(xarray.xr13c2.qb)={vdd} v(xarray.xr13c3.q)=0 v(xarray.xr13c3.qb)={vdd}
+ v(xarray.xr13c4.q)=0 v(xarray.xr13c4.qb)={vdd} v(xarray.xr13c5.q)=0 v(xarray.xr13c5.qb)={vdd}
+ v(xarray.xr13c6.q)=0 v(xarray.xr13c6.qb)={vdd} v(xarray.xr13c7.q)=0 v(xarray.xr13c7.qb)={vdd}
+ v(xarray.xr13c8.q)=0 v(xarray.xr13c8.qb)={vdd} v(xarray.xr13c9.q)=0 v(xarray.xr13c9.qb)={vdd}
+ v(xarray.xr13c10.q)=0 v(xarray.xr13c10.qb)={vdd} v(xarray.xr13c11.q)=0 v(xarray.xr13c11.qb)={vdd}
+ v(xarray.xr13c12.q)=0 v(xarray.xr13c12.qb)={vdd} v(xarray.xr13c13.q)=0 v(xarray.xr13c13.qb)={vdd}
+ v(xarray.xr13c14.q)=0 v(xarray.xr13c14.qb)={vdd} v(xarray.xr13c15.q)=0 v(xarray.xr13c15.qb)={vdd}
.nodeset v(xarray.xr14c0.q)=0 v(xarray.xr14c0.qb)={vdd} v(xarray.xr14c1.q)=0 v(xarray.xr14c1.qb)={vdd}
+ v(xarray.xr14c2.q)=0 v(xarray.xr14c2.qb)={vdd} v(xarray.xr14c3.q)=0 v(xarray.xr14c3.qb)={vdd}
+ v(xarray.xr14c4.q)=0 v(xarray.xr14c4.qb)={vdd} v(xarray.xr14c5.q)=0 v(xarray.xr14c5.qb)={vdd}
+ v(xarray.xr14c6.q)=0 v(xarray.xr14c6.qb)={vdd} v(xarray.xr14c7.q)=0 v(xarray.xr14c7.qb)={vdd}
+ v(xarray.xr14c8.q)=0 v(xarray.xr14c8.qb)={vdd} v(xarray.xr14c9.q)=0 v(xarray.xr14c9.qb)={vdd}
+ v(xarray.xr14c10.q)=0 v(xarray.xr14c10.qb)={vdd} v(xarray.xr14c11.q)=0 v(xarray.xr14c11.qb)={vdd}
+ v(xarray.xr14c12.q)=0 v(xarray.xr14c12.qb)={vdd} v(xarray.xr14c13.q)=0 v(xarray.xr14c13.qb)={vdd}
+ v(xarray.xr14c14.q)=0 v(xarray.xr14c14.qb)={vdd} v(xarray.xr14c15.q)=0 v(xarray.xr14c15.qb)={vdd}
.nodeset v(xarray.xr15c0.q)=0 v(xarray.xr15c0.qb)={vdd} v(xarray.xr15c1.q)=0 v(xarray.xr15c1.qb)={vdd}
+ v(xarray.xr15c2.q)=0 v(xarray.xr15c2.qb)={vdd} v(xarray.xr15c3.q)=0 v(xarray.xr15c3.qb)={vdd}
+ v(xarray.xr15c4.q)=0 v(xarray.xr15c4.qb)={vdd} v(xarray.xr15c5.q)=0 v(xarray.xr15c5.qb)={vdd}
+ v(xarray.xr15c6.q)=0 v(xarray.xr15c6.qb)={vdd} v(xarray.xr15c7.q)=0 v(xarray.xr15c7.qb)={vdd}
+ v(xarray.xr15c8.q)=0 v(xarray.xr15c8.qb)={vdd} v(xarray.xr15c9.q)=0 v(xarray.xr15c9.qb)={vdd}
+ v(xarray.xr15c10.q)=0 v(xarray.xr15c10.qb)={vdd} v(xarray.xr15c11.q)=0 v(xarray.xr15c11.qb)={vdd}
+ v(xarray.xr15c12.q)=0 v(xarray.xr15c12.qb)={vdd} v(xarray.xr15c13.q)=0 v(xarray.xr15c13.qb)={vdd}
+ v(xarray.xr15c14.q)=0 v(xarray.xr15c14.qb)={vdd} v(xarray.xr15c15.q)=0 v(xarray.xr15c15.qb)={vdd}

.control
set frequency = 100e6

* check the bias
op
let high = 0.95 * v(vsupply)
let low = 0.05 * v(vsupply)
if v(bl0) < high or v(blb0) < high or v(bl8) < high or v(wl0) > low
  echo "a line under test is not at its bias, no figure"
  quit 1
end

* check every cell at its rails
let supply = v(vsupply)
let low = 0.1 * supply
let high = 0.9 * supply
let wrong = 0
let wrong = wrong + (v(xarray.xr0c0.q) gt low) + (v(xarray.xr0c0.qb) lt high) + (v(xarray.xr0c1.q) gt low) + (v(xarray.xr0c1.qb) lt high)
let wrong = wrong + (v(xarray.xr0c2.q) gt low) + (v(xarray.xr0c2.qb) lt high) + (v(xarray.xr0c3.q) gt low) + (v(xarray.xr0c3.qb) lt high)
let wrong = wrong + (v(xarray.xr0c4.q) gt low) + (v(xarray.xr0c4.qb) lt high) + (v(xarray.xr0c5.q) gt low) + (v(xarray.xr0c5.qb) lt high)
let wrong = wrong + (v(xarray.xr0c6.q) gt low) + (v(xarray.xr0c6.qb) lt high) + (v(xarray.xr0c7.q) gt low) + (v(xarray.xr0c7.qb) lt high)
let wrong = wrong + (v(xarray.xr0c8.q) gt low) + (v(xarray.xr0c8.qb) lt high) + (v(xarray.xr0c9.q) gt low) + (v(xarray.xr0c9.qb) lt high)
let wrong = wrong + (v(xarray.xr0c10.q) gt low) + (v(xarray.xr0c10.qb) lt high) + (v(xarray.xr0c11.q) gt low) + (v(xarray.xr0c11.qb) lt high)
let wrong = wrong + (v(xarray.xr0c12.q) gt low) + (v(xarray.xr0c12.qb) lt high) + (v(xarray.xr0c13.q) gt low) + (v(xarray.xr0c13.qb) lt high)
let wrong = wrong + (v(xarray.xr0c14.q) gt low) + (v(xarray.xr0c14.qb) lt high) + (v(xarray.xr0c15.q) gt low) + (v(xarray.xr0c15.qb) lt high)
let wrong = wrong + (v(xarray.xr1c0.q) gt low) + (v(xarray.xr1c0.qb) lt high) + (v(xarray.xr1c1.q) gt low) + (v(xarray.xr1c1.qb) lt high)
let wrong = wrong + (v(xarray.xr1c2.q) gt low) + (v(xarray.xr1c2.qb) lt high) + (v(xarray.xr1c3.q) gt low) + (v(xarray.xr1c3.qb) lt high)
let wrong = wrong + (v(xarray.xr1c4.q) gt low) + (v(xarray.xr1c4.qb) lt high) + (v(xarray.xr1c5.q) gt low) + (v(xarray.xr1c5.qb) lt high)
let wrong = wrong + (v(xarray.xr1c6.q) gt low) + (v(xarray.xr1c6.qb) lt high) + (v(xarray.xr1c7.q) gt low) + (v(xarray.xr1c7.qb) lt high)
let wrong = wrong + (v(xarray.xr1c8.q) gt low) + (v(xarray.xr1c8.qb) lt high) + (v(xarray.xr1c9.q) gt low) + (v(xarray.xr1c9.qb) lt high)
let wrong = wrong + (v(xarray.xr1c10.q) gt low) + (v(xarray.xr1c10.qb) lt high) + (v(xarray.xr1c11.q) gt low) + (v(xarray.xr1c11.qb) lt high)
let wrong = wrong + (v(xarray.xr1c12.q) gt low) + (v(xarray.xr1c12.qb) lt high) + (v(xarray.xr1c13.q) gt low) + (v(xarray.xr1c13.qb) lt high)
let wrong = wrong + (v(xarray.xr1c14.q) gt low) + (v(xarray.xr1c14.qb) lt high) + (v(xarray.xr1c15.q) gt low) + (v(xarray.xr1c15.qb) lt high)
let wrong = wrong + (v(xarray.xr2c0.q) gt low) + (v(xarray.xr2c0.qb) lt high) + (v(xarray.xr2c1.q) gt low) + (v(xarray.xr2c1.qb) lt high)
let wrong = wrong + (v(xarray.xr2c2.q) gt low) + (v(xarray.xr2c2.qb) lt high) + (v(xarray.xr2c3.q) gt low) + (v(xarray.xr2c3.qb) lt high)
let wrong = wrong + (v(xarray.xr2c4.q) gt low) + (v(xarray.xr2c4.qb) lt high) + (v(xarray.xr2c5.q) gt low) + (v(xarray.xr2c5.qb) lt high)
let wrong = wrong + (v(xarray.xr2c6.q) gt low) + (v(xarray.xr2c6.qb) lt high) + (v(xarray.xr2c7.q) gt low) + (v(xarray.xr2c7.qb) lt high)
let wrong = wrong + (v(xarray.xr2c8.q) gt low) + (v(xarray.xr2c8.qb) lt high) + (v(xarray.xr2c9.q) gt low) + (v(xarray.xr2c9.qb) lt high)
let wrong = wrong + (v(xarray.xr2c10.q) gt low) + (v(xarray.xr2c10.qb) lt high) + (v(xarray.xr2c11.q) gt low) + (v(xarray.xr2c11.qb) lt high)
let wrong = wrong + (v(xarray.xr2c12.q) gt low) + (v(xarray.xr2c12.qb) lt high) + (v(xarray.xr2c13.q) gt low) + (v(xarray.xr2c13.qb) lt high)
let wrong = wrong + (v(xarray.xr2c14.q) gt low) + (v(xarray.xr2c14.qb) lt high) + (v(xarray.xr2c15.q) gt low) + (v(xarray.xr2c15.qb) lt high)
let wrong = wrong + (v(xarray.xr3c0.q) gt low) + (v(xarray.xr3c0.qb) lt high) + (v(xarray.xr3c1.q) gt low) + (v(xarray.xr3c1.qb) lt high)
let wrong = wrong + (v(xarray.xr3c2.q) gt low) + (v(xarray.xr3c2.qb) lt high) + (v(xarray.xr3c3.q) gt low) + (v(xarray.xr3c3.qb) lt high)
let wrong = wrong + (v(xarray.xr3c4.q) gt low) + (v(xarray.xr3c4.qb) lt high) + (v(xarray.xr3c5.q) gt low) + (v(xarray.xr3c5.qb) lt high)
let wrong = wrong + (v(xarray.xr3c6.q) gt low) + (v(xarray.xr3c6.qb) lt high) + (v(xarray.xr3c7.q) gt low) + (v(xarray.xr3c7.qb) lt high)
let wrong = wrong + (v(xarray.xr3c8.q) gt low) + (v(xarray.xr3c8.qb) lt high) + (v(xarray.xr3c9.q) gt low) + (v(xarray.xr3c9.qb) lt high)
let wrong = wrong + (v(xarray.xr3c10.q) gt low) + (v(xarray.xr3c10.qb) lt high) + (v(xarray.xr3c11.q) gt low) + (v(xarray.xr3c11.qb) lt high)
let wrong = wrong + (v(xarray.xr3c12.q) gt low) + (v(xarray.xr3c12.qb) lt high) + (v(xarray.xr3c13.q) gt low) + (v(xarray.xr3c13.qb) lt high)
let wrong = wrong + (v(xarray.xr3c14.q) gt low) + (v(xarray.xr3c14.qb) lt high) + (v(xarray.xr3c15.q) gt low) + (v(xarray.xr3c15.qb) lt high)
let wrong = wrong + (v(xarray.xr4c0.q) gt low) + (v(xarray.xr4c0.qb) lt high) + (v(xarray.xr4c1.q) gt low) + (v(xarray.xr4c1.qb) lt high)
let wrong = wrong + (v(xarray.xr4c2.q) gt low) + (v(xarray.xr4c2.qb) lt high) + (v(xarray.xr4c3.q) gt low) + (v(xarray.xr4c3.qb) lt high)
let wrong = wrong + (v(xarray.xr4c4.q) gt low) + (v(xarray.xr4c4.qb) lt high) + (v(xarray.xr4c5.q) gt low) + (v(xarray.xr4c5.qb) lt high)
let wrong = wrong + (v(xarray.xr4c6.q) gt low) + (v(xarray.xr4c6.qb) lt high) + (v(xarray.xr4c7.q) gt low) + (v(xarray.xr4c7.qb) lt high)
let wrong = wrong + (v(xarray.xr4c8.q) gt low) + (v(xarray.xr4c8.qb) lt high) + (v(xarray.xr4c9.q) gt low) + (v(xarray.xr4c9.qb) lt high)
let wrong = wrong + (v(xarray.xr4c10.q) gt low) + (v(xarray.xr4c10.qb) lt high) + (v(xarray.xr4c11.q) gt low) + (v(xarray.xr4c11.qb) lt high)
let wrong = wrong + (v(xarray.xr4c12.q) gt low) + (v(xarray.xr4c12.qb) lt high) + (v(xarray.xr4c13.q) gt low) + (v(xarray.xr4c13.qb) lt high)
let wrong = wrong + (v(xarray.xr4c14.q) gt low) + (v(xarray.xr4c14.qb) lt high) + (v(xarray.xr4c15.q) gt low) + (v(xarray.xr4c15.qb) lt high)
let wrong = wrong + (v(xarray.xr5c0.q) gt low) + (v(xarray.xr5c0.qb) lt high) + (v(xarray.xr5c1.q) gt low) + (v(xarray.xr5c1.qb) lt high)
let wrong = wrong + (v(xarray.xr5c2.q) gt low) + (v(xarray.xr5c2.qb) lt high) + (v(xarray.xr5c3.q) gt low) + (v(xarray.xr5c3.qb) lt high)
let wrong = wrong + (v(xarray.xr5c4.q) gt low) + (v(xarray.xr5c4.qb) lt high) + (v(xarray.xr5c5.q) gt low) + (v(xarray.xr5c5.qb) lt high)
let wrong = wrong + (v(xarray.xr5c6.q) gt low) + (v(xarray.xr5c6.qb) lt high) + (v(xarray.xr5c7.q) gt low) + (v(xarray.xr5c7.qb) lt high)
let wrong = wrong + (v(xarray.xr5c8.q) gt low) + (v(xarray.xr5c8.qb) lt high) + (v(xarray.xr5c9.q) gt low) + (v(xarray.xr5c9.qb) lt high)
let wrong = wrong + (v(xarray.xr5c10.q) gt low) + (v(xarray.xr5c10.qb) lt high) + (v(xarray.xr5c11.q) gt low) + (v(xarray.xr5c11.qb) lt high)
let wrong = wrong + (v(xarray.xr5c12.q) gt low) + (v(xarray.xr5c12.qb) lt high) + (v(xarray.xr5c13.q) gt low) + (v(xarray.xr5c13.qb) lt high)
let wrong = wrong + (v(xarray.xr5c14.q) gt low) + (v(xarray.xr5c14.qb) lt high) + (v(xarray.xr5c15.q) gt low) + (v(xarray.xr5c15.qb) lt high)
let wrong = wrong + (v(xarray.xr6c0.q) gt low) + (v(xarray.xr6c0.qb) lt high) + (v(xarray.xr6c1.q) gt low) + (v(xarray.xr6c1.qb) lt high)
let wrong = wrong + (v(xarray.xr6c2.q) gt low) + (v(xarray.xr6c2.qb) lt high) + (v(xarray.xr6c3.q) gt low) + (v(xarray.xr6c3.qb) lt high)
let wrong = wrong + (v(xarray.xr6c4.q) gt low) + (v(xarray.xr6c4.qb) lt high) + (v(xarray.xr6c5.q) gt low) + (v(xarray.xr6c5.qb) lt high)
let wrong = wrong + (v(xarray.xr6c6.q) gt low) + (v(xarray.xr6c6.qb) lt high) + (v(xarray.xr6c7.q) gt low) + (v(xarray.xr6c7.qb) lt high)
let wrong = wrong + (v(xarray.xr6c8.q) gt low) + (v(xarray.xr6c8.qb) lt high) + (v(xarray.xr6c9.q) gt low) + (v(xarray.xr6c9.qb) lt high)
let wrong = wrong + (v(xarray.xr6c10.q) gt low) + (v(xarray.xr6c10.qb) lt high) + (v(xarray.xr6c11.q) gt low) + (v(xarray.xr6c11.qb) lt high)
let wrong = wrong + (v(xarray.xr6c12.q) gt low) + (v(xarray.xr6c12.qb) lt high) + (v(xarray.xr6c13.q) gt low) + (v(xarray.xr6c13.qb) lt high)
let wrong = wrong + (v(xarray.xr6c14.q) gt low) + (v(xarray.xr6c14.qb) lt high) + (v(xarray.xr6c15.q) gt low) + (v(xarray.xr6c15.qb) lt high)
let wrong = wrong + (v(xarray.xr7c0.q) gt low) + (v(xarray.xr7c0.qb) lt high) + (v(xarray.xr7c1.q) gt low) + (v(xarray.xr7c1.qb) lt high)
let wrong = wrong + (v(xarray.xr7c2.q) gt low) + (v(xarray.xr7c2.qb) lt high) + (v(xarray.xr7c3.q) gt low) + (v(xarray.xr7c3.qb) lt high)
let wrong = wrong + (v(xarray.xr7c4.q) gt low) + (v(xarray.xr7c4.qb) lt high) + (v(xarray.xr7c5.q) gt low) + (v(xarray.xr7c5.qb) lt high)
let wrong = wrong + (v(xarray.xr7c6.q) gt low) + (v(xarray.xr7c6.qb) lt high) + (v(xarray.xr7c7.q) gt low) + (v(xarray.xr7c7.qb) lt high)
let wrong = wrong + (v(xarray.xr7c8.q) gt low) + (v(xarray.xr7c8.qb) lt high) + (v(xarray.xr7c9.q) gt low) + (v(xarray.xr7c9.qb) lt high)
let wrong = wrong + (v(xarray.xr7c10.q) gt low) + (v(xarray.xr7c10.qb) lt high) + (v(xarray.xr7c11.q) gt low) + (v(xarray.xr7c11.qb) lt high)
let wrong = wrong + (v(xarray.xr7c12.q) gt low) + (v(xarray.xr7c12.qb) lt high) + (v(xarray.xr7c13.q) gt low) + (v(xarray.xr7c13.qb) lt high)
let wrong = wrong + (v(xarray.xr7c14.q) gt low) + (v(xarray.xr7c14.qb) lt high) + (v(xarray.xr7c15.q) gt low) + (v(xarray.xr7c15.qb) lt high)
let wrong = wrong + (v(xarray.xr8c0.q) gt low) + (v(xarray.xr8c0.qb) lt high) + (v(xarray.xr8c1.q) gt low) + (v(xarray.xr8c1.qb) lt high)
let wrong = wrong + (v(xarray.xr8c2.q) gt low) + (v(xarray.xr8c2.qb) lt high) + (v(xarray.xr8c3.q) gt low) + (v(xarray.xr8c3.qb) lt high)
let wrong = wrong + (v(xarray.xr8c4.q) gt low) + (v(xarray.xr8c4.qb) lt high) + (v(xarray.xr8c5.q) gt low) + (v(xarray.xr8c5.qb) lt high)
let wrong = wrong + (v(xarray.xr8c6.q) gt low) + (v(xarray.xr8c6.qb) lt high) + (v(xarray.xr8c7.q) gt low) + (v(xarray.xr8c7.qb) lt high)
let wrong = wrong + (v(xarray.xr8c8.q) gt low) + (v(xarray.xr8c8.qb) lt high) + (v(xarray.xr8c9.q) gt low) + (v(xarray.xr8c9.qb) lt high)
let wrong = wrong + (v(xarray.xr8c10.q) gt low) + (v(xarray.xr8c10.qb) lt high) + (v(xarray.xr8c11.q) gt low) + (v(xarray.xr8c11.qb) lt high)
let wrong = wrong + (v(xarray.xr8c12.q) gt low) + (v(xarray.xr8c12.qb) lt high) + (v(xarray.xr8c13.q) gt low) + (v(xarray.xr8c13.qb) lt high)
let wrong = wrong + (v(xarray.xr8c14.q) gt low) + (v(xarray.xr8c14.qb) lt high) + (v(xarray.xr8c15.q) gt low) + (v(xarray.xr8c15.qb) lt high)
let wrong = wrong + (v(xarray.xr9c0.q) gt low) + (v(xarray.xr9c0.qb) lt high) + (v(xarray.xr9c1.q) gt low) + (v(xarray.xr9c1.qb) lt high)
let wrong = wrong + (v(xarray.xr9c2.q) gt low) + (v(xarray.xr9c2.qb) lt high) + (v(xarray.xr9c3.q) gt low) + (v(xarray.xr9c3.qb) lt high)
let wrong = wrong + (v(xarray.xr9c4.q) gt low) + (v(xarray.xr9c4.qb) lt high) + (v(xarray.xr9c5.q) gt low) + (v(xarray.xr9c5.qb) lt high)
let wrong = wrong + (v(xarray.xr9c6.q) gt low) + (v(xarray.xr9c6.qb) lt high) + (v(xarray.xr9c7.q) gt low) + (v(xarray.xr9c7.qb) lt high)
let wrong = wrong + (v(xarray.xr9c8.q) gt low) + (v(xarray.xr9c8.qb) lt high) + (v(xarray.xr9c9.q) gt low) + (v(xarray.xr9c9.qb) lt high)
let wrong = wrong + (v(xarray.xr9c10.q) gt low) + (v(xarray.xr9c10.qb) lt high) + (v(xarray.xr9c11.q) gt low) + (v(xarray.xr9c11.qb) lt high)
let wrong = wrong + (v(xarray.xr9c12.q) gt low) + (v(xarray.xr9c12.qb) lt high) + (v(xarray.xr9c13.q) gt low) + (v(xarray.xr9c13.qb) lt high)
let wrong = wrong + (v(xarray.xr9c14.q) gt low) + (v(xarray.xr9c14.qb) lt high) + (v(xarray.xr9c15.q) gt low) + (v(xarray.xr9c15.qb) lt high)
let wrong = wrong + (v(xarray.xr10c0.q) gt low) + (v(xarray.xr10c0.qb) lt high) + (v(xarray.xr10c1.q) gt low) + (v(xarray.xr10c1.qb) lt high)
let wrong = wrong + (v(xarray.xr10c2.q) gt low) + (v(xarray.xr10c2.qb) lt high) + (v(xarray.xr10c3.q) gt low) + (v(xarray.xr10c3.qb) lt high)
let wrong = wrong + (v(xarray.xr10c4.q) gt low) + (v(xarray.xr10c4.qb) lt high) + (v(xarray.xr10c5.q) gt low) + (v(xarray.xr10c5.qb) lt high)
let wrong = wrong + (v(xarray.xr10c6.q) gt low) + (v(xarray.xr10c6.qb) lt high) + (v(xarray.xr10c7.q) gt low) + (v(xarray.xr10c7.qb) lt high)
let wrong = wrong + (v(xarray.xr10c8.q) gt low) + (v(xarray.xr10c8.qb) lt high) + (v(xarray.xr10c9.q) gt low) + (v(xarray.xr10c9.qb) lt high)
let wrong = wrong + (v(xarray.xr10c10.q) gt low) + (v(xarray.xr10c10.qb) lt high) + (v(xarray.xr10c11.q) gt low) + (v(xarray.xr10c11.qb) lt high)
let wrong = wrong + (v(xarray.xr10c12.q) gt low) + (v(xarray.xr10c12.qb) lt high) + (v(xarray.xr10c13.q) gt low) + (v(xarray.xr10c13.qb) lt high)
let wrong = wrong + (v(xarray.xr10c14.q) gt low) + (v(xarray.xr10c14.qb) lt high) + (v(xarray.xr10c15.q) gt low) + (v(xarray.xr10c15.qb) lt high)
let wrong = wrong + (v(xarray.xr11c0.q) gt low) + (v(xarray.xr11c0.qb) lt high) + (v(xarray.xr11c1.q) gt low) + (v(xarray.xr11c1.qb) lt high)
let wrong = wrong + (v(xarray.xr11c2.q) gt low) + (v(xarray.xr11c2.qb) lt high) + (v(xarray.xr11c3.q) gt low) + (v(xarray.xr11c3.qb) lt high)
let wrong = wrong + (v(xarray.xr11c4.q) gt low) + (v(xarray.xr11c4.qb) lt high) + (v(xarray.xr11c5.q) gt low) + (v(xarray.xr11c5.qb) lt high)
let wrong = wrong + (v(xarray.xr11c6.q) gt low) + (v(xarray.xr11c6.qb) lt high) + (v(xarray.xr11c7.q) gt low) + (v(xarray.xr11c7.qb) lt high)
let wrong = wrong + (v(xarray.xr11c8.q) gt low) + (v(xarray.xr11c8.qb) lt high) + (v(xarray.xr11c9.q) gt low) + (v(xarray.xr11c9.qb) lt high)
let wrong = wrong + (v(xarray.xr11c10.q) gt low) + (v(xarray.xr11c10.qb) lt high) + (v(xarray.xr11c11.q) gt low) + (v(xarray.xr11c11.qb) lt high)
let wrong = wrong + (v(xarray.xr11c12.q) gt low) + (v(xarray.xr11c12.qb) lt high) + (v(xarray.xr11c13.q) gt low) + (v(xarray.xr11c13.qb) lt high)
let wrong = wrong + (v(xarray.xr11c14.q) gt low) + (v(xarray.xr11c14.qb) lt high) + (v(xarray.xr11c15.q) gt low) + (v(xarray.xr11c15.qb) lt high)
let wrong = wrong + (v(xarray.xr12c0.q) gt low) + (v(xarray.xr12c0.qb) lt high) + (v(xarray.xr12c1.q) gt low) + (v(xarray.xr12c1.qb) lt high)
let wrong = wrong + (v(xarray.xr12c2.q) gt low) + (v(xarray.xr12c2.qb) lt high) + (v(xarray.xr12c3.q) gt low) + (v(xarray.xr12c3.qb) lt high)
let wrong = wrong + (v(xarray.xr12c4.q) gt low) + (v(xarray.xr12c4.qb) lt high) + (v(xarray.xr12c5.q) gt low) + (v(xarray.xr12c5.qb) lt high)
let wrong = wrong + (v(xarray.xr12c6.q) gt low) + (v(xarray.xr12c6.qb) lt high) + (v(xarray.xr12c7.q) gt low) + (v(xarray.xr12c7.qb) lt high)
let wrong = wrong + (v(xarray.xr12c8.q) gt low) + (v(xarray.xr12c8.qb) lt high) + (v(xarray.xr12c9.q) gt low) + (v(xarray.xr12c9.qb) lt high)
let wrong = wrong + (v(xarray.xr12c10.q) gt low) + (v(xarray.xr12c10.qb) lt high) + (v(xarray.xr12c11.q) gt low) + (v(xarray.xr12c11.qb) lt high)
let wrong = wrong + (v(xarray.xr12c12.q) gt low) + (v(xarray.xr12c12.qb) lt high) + (v(xarray.xr12c13.q) gt low) + (v(xarray.xr12c13.qb) lt high)
let wrong = wrong + (v(xarray.xr12c14.q) gt low) + (v(xarray.xr12c14.qb) lt high) + (v(xarray.xr12c15.q) gt low) + (v(xarray.xr12c15.qb) lt high)
let wrong = wrong + (v(xarray.xr13c0.q) gt low) + (v(xarray.xr13c0.qb) lt high) + (v(xarray.xr13c1.q) gt low) + (v(xarray.xr13c1.qb) lt high)
let wrong = wrong + (v(xarray.xr13c2.q) gt low) + (v(xarray.xr13c2.qb) lt high) + (v(xarray.xr13c3.q) gt low) + (v(xarray.xr13c3.qb) lt high)
let wrong = wrong + (v(xarray.xr13c4.q) gt low) + (v(xarray.xr13c4.qb) lt high) + (v(xarray.xr13c5.q) gt low) + (v(xarray.xr13c5.qb) lt high)
let wrong = wrong + (v(xarray.xr13c6.q) gt low) + (v(xarray.xr13c6.qb) lt high) + (v(xarray.xr13c7.q) gt low) + (v(xarray.xr13c7.qb) lt high)
let wrong = wrong + (v(xarray.xr13c8.q) gt low) + (v(xarray.xr13c8.qb) lt high) + (v(xarray.xr13c9.q) gt low) + (v(xarray.xr13c9.qb) lt high)
let wrong = wrong + (v(xarray.xr13c10.q) gt low) + (v(xarray.xr13c10.qb) lt high) + (v(xarray.xr13c11.q) gt low) + (v(xarray.xr13c11.qb) lt high)
let wrong = wrong + (v(xarray.xr13c12.q) gt low) + (v(xarray.xr13c12.qb) lt high) + (v(xarray.xr13c13.q) gt low) + (v(xarray.xr13c13.qb) lt high)
let wrong = wrong + (v(xarray.xr13c14.q) gt low) + (v(xarray.xr13c14.qb) lt high) + (v(xarray.xr13c15.q) gt low) + (v(xarray.xr13c15.qb) lt high)
let wrong = wrong + (v(xarray.xr14c0.q) gt low) + (v(xarray.xr14c0.qb) lt high) + (v(xarray.xr14c1.q) gt low) + (v(xarray.xr14c1.qb) lt high)
let wrong = wrong + (v(xarray.xr14c2.q) gt low) + (v(xarray.xr14c2.qb) lt high) + (v(xarray.xr14c3.q) gt low) + (v(xarray.xr14c3.qb) lt high)
let wrong = wrong + (v(xarray.xr14c4.q) gt low) + (v(xarray.xr14c4.qb) lt high) + (v(xarray.xr14c5.q) gt low) + (v(xarray.xr14c5.qb) lt high)
let wrong = wrong + (v(xarray.xr14c6.q) gt low) + (v(xarray.xr14c6.qb) lt high) + (v(xarray.xr14c7.q) gt low) + (v(xarray.xr14c7.qb) lt high)
let wrong = wrong + (v(xarray.xr14c8.q) gt low) + (v(xarray.xr14c8.qb) lt high) + (v(xarray.xr14c9.q) gt low) + (v(xarray.xr14c9.qb) lt high)
let wrong = wrong + (v(xarray.xr14c10.q) gt low) + (v(xarray.xr14c10.qb) lt high) + (v(xarray.xr14c11.q) gt low) + (v(xarray.xr14c11.qb) lt high)
let wrong = wrong + (v(xarray.xr14c12.q) gt low) + (v(xarray.xr14c12.qb) lt high) + (v(xarray.xr14c13.q) gt low) + (v(xarray.xr14c13.qb) lt high)
let wrong = wrong + (v(xarray.xr14c14.q) gt low) + (v(xarray.xr14c14.qb) lt high) + (v(xarray.xr14c15.q) gt low) + (v(xarray.xr14c15.qb) lt high)
let wrong = wrong + (v(xarray.xr15c0.q) gt low) + (v(xarray.xr15c0.qb) lt high) + (v(xarray.xr15c1.q) gt low) + (v(xarray.xr15c1.qb) lt high)
let wrong = wrong + (v(xarray.xr15c2.q) gt low) + (v(xarray.xr15c2.qb) lt high) + (v(xarray.xr15c3.q) gt low) + (v(xarray.xr15c3.qb) lt high)
let wrong = wrong + (v(xarray.xr15c4.q) gt low) + (v(xarray.xr15c4.qb) lt high) + (v(xarray.xr15c5.q) gt low) + (v(xarray.xr15c5.qb) lt high)
let wrong = wrong + (v(xarray.xr15c6.q) gt low) + (v(xarray.xr15c6.qb) lt high) + (v(xarray.xr15c7.q) gt low) + (v(xarray.xr15c7.qb) lt high)
let wrong = wrong + (v(xarray.xr15c8.q) gt low) + (v(xarray.xr15c8.qb) lt high) + (v(xarray.xr15c9.q) gt low) + (v(xarray.xr15c9.qb) lt high)
let wrong = wrong + (v(xarray.xr15c10.q) gt low) + (v(xarray.xr15c10.qb) lt high) + (v(xarray.xr15c11.q) gt low) + (v(xarray.xr15c11.qb) lt high)
let wrong = wrong + (v(xarray.xr15c12.q) gt low) + (v(xarray.xr15c12.qb) lt high) + (v(xarray.xr15c13.q) gt low) + (v(xarray.xr15c13.qb) lt high)
let wrong = wrong + (v(xarray.xr15c14.q) gt low) + (v(xarray.xr15c14.qb) lt high) + (v(xarray.xr15c15.q) gt low) + (v(xarray.xr15c15.qb) lt high)
if wrong > 0
  let cell = v(xarray.xr0c0.q)
  echo "cell xr0c0 q at $&cell V"
  echo "$&wrong cell nodes away from their rails, no figure"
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
