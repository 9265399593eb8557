* Stand-in array whose BL0 is shorted to VSS

* storage nodes at their rails, a sense amplifier reset with its latch level set by a parameter
.subckt stand_in_cell VDD VSS
Rq q VSS 1k
Rqb qb VDD 1k
.ends stand_in_cell

.subckt stand_in_amp VDD VSS level=0
Rdrain drain_bl VDD 1k
Rdrain_b drain_blb VDD 1k
Rout out_bl VDD 1k
Rout_b out_blb VDD 1k
Rtail tail VDD 1k
Vlatch latch_q VSS {level}
Rlatch_b latch_qb VDD 1k
.ends stand_in_amp

.subckt stand_in_cells VDD VSS
xr0c0 VDD VSS stand_in_cell
xr0c1 VDD VSS stand_in_cell
xr0c2 VDD VSS stand_in_cell
xr0c3 VDD VSS stand_in_cell
xr0c4 VDD VSS stand_in_cell
xr0c5 VDD VSS stand_in_cell
xr0c6 VDD VSS stand_in_cell
xr0c7 VDD VSS stand_in_cell
xr0c8 VDD VSS stand_in_cell
xr0c9 VDD VSS stand_in_cell
xr0c10 VDD VSS stand_in_cell
xr0c11 VDD VSS stand_in_cell
xr0c12 VDD VSS stand_in_cell
xr0c13 VDD VSS stand_in_cell
xr0c14 VDD VSS stand_in_cell
xr0c15 VDD VSS stand_in_cell
xr1c0 VDD VSS stand_in_cell
xr1c1 VDD VSS stand_in_cell
xr1c2 VDD VSS stand_in_cell
xr1c3 VDD VSS stand_in_cell
xr1c4 VDD VSS stand_in_cell
xr1c5 VDD VSS stand_in_cell
xr1c6 VDD VSS stand_in_cell
xr1c7 VDD VSS stand_in_cell
xr1c8 VDD VSS stand_in_cell
xr1c9 VDD VSS stand_in_cell
xr1c10 VDD VSS stand_in_cell
xr1c11 VDD VSS stand_in_cell
xr1c12 VDD VSS stand_in_cell
xr1c13 VDD VSS stand_in_cell
xr1c14 VDD VSS stand_in_cell
xr1c15 VDD VSS stand_in_cell
xr2c0 VDD VSS stand_in_cell
xr2c1 VDD VSS stand_in_cell
xr2c2 VDD VSS stand_in_cell
xr2c3 VDD VSS stand_in_cell
xr2c4 VDD VSS stand_in_cell
xr2c5 VDD VSS stand_in_cell
xr2c6 VDD VSS stand_in_cell
xr2c7 VDD VSS stand_in_cell
xr2c8 VDD VSS stand_in_cell
xr2c9 VDD VSS stand_in_cell
xr2c10 VDD VSS stand_in_cell
xr2c11 VDD VSS stand_in_cell
xr2c12 VDD VSS stand_in_cell
xr2c13 VDD VSS stand_in_cell
xr2c14 VDD VSS stand_in_cell
xr2c15 VDD VSS stand_in_cell
xr3c0 VDD VSS stand_in_cell
xr3c1 VDD VSS stand_in_cell
xr3c2 VDD VSS stand_in_cell
xr3c3 VDD VSS stand_in_cell
xr3c4 VDD VSS stand_in_cell
xr3c5 VDD VSS stand_in_cell
xr3c6 VDD VSS stand_in_cell
xr3c7 VDD VSS stand_in_cell
xr3c8 VDD VSS stand_in_cell
xr3c9 VDD VSS stand_in_cell
xr3c10 VDD VSS stand_in_cell
xr3c11 VDD VSS stand_in_cell
xr3c12 VDD VSS stand_in_cell
xr3c13 VDD VSS stand_in_cell
xr3c14 VDD VSS stand_in_cell
xr3c15 VDD VSS stand_in_cell
xr4c0 VDD VSS stand_in_cell
xr4c1 VDD VSS stand_in_cell
xr4c2 VDD VSS stand_in_cell
xr4c3 VDD VSS stand_in_cell
xr4c4 VDD VSS stand_in_cell
xr4c5 VDD VSS stand_in_cell
xr4c6 VDD VSS stand_in_cell
xr4c7 VDD VSS stand_in_cell
xr4c8 VDD VSS stand_in_cell
xr4c9 VDD VSS stand_in_cell
xr4c10 VDD VSS stand_in_cell
xr4c11 VDD VSS stand_in_cell
xr4c12 VDD VSS stand_in_cell
xr4c13 VDD VSS stand_in_cell
xr4c14 VDD VSS stand_in_cell
xr4c15 VDD VSS stand_in_cell
xr5c0 VDD VSS stand_in_cell
xr5c1 VDD VSS stand_in_cell
xr5c2 VDD VSS stand_in_cell
xr5c3 VDD VSS stand_in_cell
xr5c4 VDD VSS stand_in_cell
xr5c5 VDD VSS stand_in_cell
xr5c6 VDD VSS stand_in_cell
xr5c7 VDD VSS stand_in_cell
xr5c8 VDD VSS stand_in_cell
xr5c9 VDD VSS stand_in_cell
xr5c10 VDD VSS stand_in_cell
xr5c11 VDD VSS stand_in_cell
xr5c12 VDD VSS stand_in_cell
xr5c13 VDD VSS stand_in_cell
xr5c14 VDD VSS stand_in_cell
xr5c15 VDD VSS stand_in_cell
xr6c0 VDD VSS stand_in_cell
xr6c1 VDD VSS stand_in_cell
xr6c2 VDD VSS stand_in_cell
xr6c3 VDD VSS stand_in_cell
xr6c4 VDD VSS stand_in_cell
xr6c5 VDD VSS stand_in_cell
xr6c6 VDD VSS stand_in_cell
xr6c7 VDD VSS stand_in_cell
xr6c8 VDD VSS stand_in_cell
xr6c9 VDD VSS stand_in_cell
xr6c10 VDD VSS stand_in_cell
xr6c11 VDD VSS stand_in_cell
xr6c12 VDD VSS stand_in_cell
xr6c13 VDD VSS stand_in_cell
xr6c14 VDD VSS stand_in_cell
xr6c15 VDD VSS stand_in_cell
xr7c0 VDD VSS stand_in_cell
xr7c1 VDD VSS stand_in_cell
xr7c2 VDD VSS stand_in_cell
xr7c3 VDD VSS stand_in_cell
xr7c4 VDD VSS stand_in_cell
xr7c5 VDD VSS stand_in_cell
xr7c6 VDD VSS stand_in_cell
xr7c7 VDD VSS stand_in_cell
xr7c8 VDD VSS stand_in_cell
xr7c9 VDD VSS stand_in_cell
xr7c10 VDD VSS stand_in_cell
xr7c11 VDD VSS stand_in_cell
xr7c12 VDD VSS stand_in_cell
xr7c13 VDD VSS stand_in_cell
xr7c14 VDD VSS stand_in_cell
xr7c15 VDD VSS stand_in_cell
xr8c0 VDD VSS stand_in_cell
xr8c1 VDD VSS stand_in_cell
xr8c2 VDD VSS stand_in_cell
xr8c3 VDD VSS stand_in_cell
xr8c4 VDD VSS stand_in_cell
xr8c5 VDD VSS stand_in_cell
xr8c6 VDD VSS stand_in_cell
xr8c7 VDD VSS stand_in_cell
xr8c8 VDD VSS stand_in_cell
xr8c9 VDD VSS stand_in_cell
xr8c10 VDD VSS stand_in_cell
xr8c11 VDD VSS stand_in_cell
xr8c12 VDD VSS stand_in_cell
xr8c13 VDD VSS stand_in_cell
xr8c14 VDD VSS stand_in_cell
xr8c15 VDD VSS stand_in_cell
xr9c0 VDD VSS stand_in_cell
xr9c1 VDD VSS stand_in_cell
xr9c2 VDD VSS stand_in_cell
xr9c3 VDD VSS stand_in_cell
xr9c4 VDD VSS stand_in_cell
xr9c5 VDD VSS stand_in_cell
xr9c6 VDD VSS stand_in_cell
xr9c7 VDD VSS stand_in_cell
xr9c8 VDD VSS stand_in_cell
xr9c9 VDD VSS stand_in_cell
xr9c10 VDD VSS stand_in_cell
xr9c11 VDD VSS stand_in_cell
xr9c12 VDD VSS stand_in_cell
xr9c13 VDD VSS stand_in_cell
xr9c14 VDD VSS stand_in_cell
xr9c15 VDD VSS stand_in_cell
xr10c0 VDD VSS stand_in_cell
xr10c1 VDD VSS stand_in_cell
xr10c2 VDD VSS stand_in_cell
xr10c3 VDD VSS stand_in_cell
xr10c4 VDD VSS stand_in_cell
xr10c5 VDD VSS stand_in_cell
xr10c6 VDD VSS stand_in_cell
xr10c7 VDD VSS stand_in_cell
xr10c8 VDD VSS stand_in_cell
xr10c9 VDD VSS stand_in_cell
xr10c10 VDD VSS stand_in_cell
xr10c11 VDD VSS stand_in_cell
xr10c12 VDD VSS stand_in_cell
xr10c13 VDD VSS stand_in_cell
xr10c14 VDD VSS stand_in_cell
xr10c15 VDD VSS stand_in_cell
xr11c0 VDD VSS stand_in_cell
xr11c1 VDD VSS stand_in_cell
xr11c2 VDD VSS stand_in_cell
xr11c3 VDD VSS stand_in_cell
xr11c4 VDD VSS stand_in_cell
xr11c5 VDD VSS stand_in_cell
xr11c6 VDD VSS stand_in_cell
xr11c7 VDD VSS stand_in_cell
xr11c8 VDD VSS stand_in_cell
xr11c9 VDD VSS stand_in_cell
xr11c10 VDD VSS stand_in_cell
xr11c11 VDD VSS stand_in_cell
xr11c12 VDD VSS stand_in_cell
xr11c13 VDD VSS stand_in_cell
xr11c14 VDD VSS stand_in_cell
xr11c15 VDD VSS stand_in_cell
xr12c0 VDD VSS stand_in_cell
xr12c1 VDD VSS stand_in_cell
xr12c2 VDD VSS stand_in_cell
xr12c3 VDD VSS stand_in_cell
xr12c4 VDD VSS stand_in_cell
xr12c5 VDD VSS stand_in_cell
xr12c6 VDD VSS stand_in_cell
xr12c7 VDD VSS stand_in_cell
xr12c8 VDD VSS stand_in_cell
xr12c9 VDD VSS stand_in_cell
xr12c10 VDD VSS stand_in_cell
xr12c11 VDD VSS stand_in_cell
xr12c12 VDD VSS stand_in_cell
xr12c13 VDD VSS stand_in_cell
xr12c14 VDD VSS stand_in_cell
xr12c15 VDD VSS stand_in_cell
xr13c0 VDD VSS stand_in_cell
xr13c1 VDD VSS stand_in_cell
xr13c2 VDD VSS stand_in_cell
xr13c3 VDD VSS stand_in_cell
xr13c4 VDD VSS stand_in_cell
xr13c5 VDD VSS stand_in_cell
xr13c6 VDD VSS stand_in_cell
xr13c7 VDD VSS stand_in_cell
xr13c8 VDD VSS stand_in_cell
xr13c9 VDD VSS stand_in_cell
xr13c10 VDD VSS stand_in_cell
xr13c11 VDD VSS stand_in_cell
xr13c12 VDD VSS stand_in_cell
xr13c13 VDD VSS stand_in_cell
xr13c14 VDD VSS stand_in_cell
xr13c15 VDD VSS stand_in_cell
xr14c0 VDD VSS stand_in_cell
xr14c1 VDD VSS stand_in_cell
xr14c2 VDD VSS stand_in_cell
xr14c3 VDD VSS stand_in_cell
xr14c4 VDD VSS stand_in_cell
xr14c5 VDD VSS stand_in_cell
xr14c6 VDD VSS stand_in_cell
xr14c7 VDD VSS stand_in_cell
xr14c8 VDD VSS stand_in_cell
xr14c9 VDD VSS stand_in_cell
xr14c10 VDD VSS stand_in_cell
xr14c11 VDD VSS stand_in_cell
xr14c12 VDD VSS stand_in_cell
xr14c13 VDD VSS stand_in_cell
xr14c14 VDD VSS stand_in_cell
xr14c15 VDD VSS stand_in_cell
xr15c0 VDD VSS stand_in_cell
xr15c1 VDD VSS stand_in_cell
xr15c2 VDD VSS stand_in_cell
xr15c3 VDD VSS stand_in_cell
xr15c4 VDD VSS stand_in_cell
xr15c5 VDD VSS stand_in_cell
xr15c6 VDD VSS stand_in_cell
xr15c7 VDD VSS stand_in_cell
xr15c8 VDD VSS stand_in_cell
xr15c9 VDD VSS stand_in_cell
xr15c10 VDD VSS stand_in_cell
xr15c11 VDD VSS stand_in_cell
xr15c12 VDD VSS stand_in_cell
xr15c13 VDD VSS stand_in_cell
xr15c14 VDD VSS stand_in_cell
xr15c15 VDD VSS stand_in_cell
.ends stand_in_cells

.subckt array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2
+ BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5
+ WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
xr0c0 VDD VSS stand_in_cell
xr0c1 VDD VSS stand_in_cell
xr0c2 VDD VSS stand_in_cell
xr0c3 VDD VSS stand_in_cell
xr0c4 VDD VSS stand_in_cell
xr0c5 VDD VSS stand_in_cell
xr0c6 VDD VSS stand_in_cell
xr0c7 VDD VSS stand_in_cell
xr0c8 VDD VSS stand_in_cell
xr0c9 VDD VSS stand_in_cell
xr0c10 VDD VSS stand_in_cell
xr0c11 VDD VSS stand_in_cell
xr0c12 VDD VSS stand_in_cell
xr0c13 VDD VSS stand_in_cell
xr0c14 VDD VSS stand_in_cell
xr0c15 VDD VSS stand_in_cell
xr1c0 VDD VSS stand_in_cell
xr1c1 VDD VSS stand_in_cell
xr1c2 VDD VSS stand_in_cell
xr1c3 VDD VSS stand_in_cell
xr1c4 VDD VSS stand_in_cell
xr1c5 VDD VSS stand_in_cell
xr1c6 VDD VSS stand_in_cell
xr1c7 VDD VSS stand_in_cell
xr1c8 VDD VSS stand_in_cell
xr1c9 VDD VSS stand_in_cell
xr1c10 VDD VSS stand_in_cell
xr1c11 VDD VSS stand_in_cell
xr1c12 VDD VSS stand_in_cell
xr1c13 VDD VSS stand_in_cell
xr1c14 VDD VSS stand_in_cell
xr1c15 VDD VSS stand_in_cell
xr2c0 VDD VSS stand_in_cell
xr2c1 VDD VSS stand_in_cell
xr2c2 VDD VSS stand_in_cell
xr2c3 VDD VSS stand_in_cell
xr2c4 VDD VSS stand_in_cell
xr2c5 VDD VSS stand_in_cell
xr2c6 VDD VSS stand_in_cell
xr2c7 VDD VSS stand_in_cell
xr2c8 VDD VSS stand_in_cell
xr2c9 VDD VSS stand_in_cell
xr2c10 VDD VSS stand_in_cell
xr2c11 VDD VSS stand_in_cell
xr2c12 VDD VSS stand_in_cell
xr2c13 VDD VSS stand_in_cell
xr2c14 VDD VSS stand_in_cell
xr2c15 VDD VSS stand_in_cell
xr3c0 VDD VSS stand_in_cell
xr3c1 VDD VSS stand_in_cell
xr3c2 VDD VSS stand_in_cell
xr3c3 VDD VSS stand_in_cell
xr3c4 VDD VSS stand_in_cell
xr3c5 VDD VSS stand_in_cell
xr3c6 VDD VSS stand_in_cell
xr3c7 VDD VSS stand_in_cell
xr3c8 VDD VSS stand_in_cell
xr3c9 VDD VSS stand_in_cell
xr3c10 VDD VSS stand_in_cell
xr3c11 VDD VSS stand_in_cell
xr3c12 VDD VSS stand_in_cell
xr3c13 VDD VSS stand_in_cell
xr3c14 VDD VSS stand_in_cell
xr3c15 VDD VSS stand_in_cell
xr4c0 VDD VSS stand_in_cell
xr4c1 VDD VSS stand_in_cell
xr4c2 VDD VSS stand_in_cell
xr4c3 VDD VSS stand_in_cell
xr4c4 VDD VSS stand_in_cell
xr4c5 VDD VSS stand_in_cell
xr4c6 VDD VSS stand_in_cell
xr4c7 VDD VSS stand_in_cell
xr4c8 VDD VSS stand_in_cell
xr4c9 VDD VSS stand_in_cell
xr4c10 VDD VSS stand_in_cell
xr4c11 VDD VSS stand_in_cell
xr4c12 VDD VSS stand_in_cell
xr4c13 VDD VSS stand_in_cell
xr4c14 VDD VSS stand_in_cell
xr4c15 VDD VSS stand_in_cell
xr5c0 VDD VSS stand_in_cell
xr5c1 VDD VSS stand_in_cell
xr5c2 VDD VSS stand_in_cell
xr5c3 VDD VSS stand_in_cell
xr5c4 VDD VSS stand_in_cell
xr5c5 VDD VSS stand_in_cell
xr5c6 VDD VSS stand_in_cell
xr5c7 VDD VSS stand_in_cell
xr5c8 VDD VSS stand_in_cell
xr5c9 VDD VSS stand_in_cell
xr5c10 VDD VSS stand_in_cell
xr5c11 VDD VSS stand_in_cell
xr5c12 VDD VSS stand_in_cell
xr5c13 VDD VSS stand_in_cell
xr5c14 VDD VSS stand_in_cell
xr5c15 VDD VSS stand_in_cell
xr6c0 VDD VSS stand_in_cell
xr6c1 VDD VSS stand_in_cell
xr6c2 VDD VSS stand_in_cell
xr6c3 VDD VSS stand_in_cell
xr6c4 VDD VSS stand_in_cell
xr6c5 VDD VSS stand_in_cell
xr6c6 VDD VSS stand_in_cell
xr6c7 VDD VSS stand_in_cell
xr6c8 VDD VSS stand_in_cell
xr6c9 VDD VSS stand_in_cell
xr6c10 VDD VSS stand_in_cell
xr6c11 VDD VSS stand_in_cell
xr6c12 VDD VSS stand_in_cell
xr6c13 VDD VSS stand_in_cell
xr6c14 VDD VSS stand_in_cell
xr6c15 VDD VSS stand_in_cell
xr7c0 VDD VSS stand_in_cell
xr7c1 VDD VSS stand_in_cell
xr7c2 VDD VSS stand_in_cell
xr7c3 VDD VSS stand_in_cell
xr7c4 VDD VSS stand_in_cell
xr7c5 VDD VSS stand_in_cell
xr7c6 VDD VSS stand_in_cell
xr7c7 VDD VSS stand_in_cell
xr7c8 VDD VSS stand_in_cell
xr7c9 VDD VSS stand_in_cell
xr7c10 VDD VSS stand_in_cell
xr7c11 VDD VSS stand_in_cell
xr7c12 VDD VSS stand_in_cell
xr7c13 VDD VSS stand_in_cell
xr7c14 VDD VSS stand_in_cell
xr7c15 VDD VSS stand_in_cell
xr8c0 VDD VSS stand_in_cell
xr8c1 VDD VSS stand_in_cell
xr8c2 VDD VSS stand_in_cell
xr8c3 VDD VSS stand_in_cell
xr8c4 VDD VSS stand_in_cell
xr8c5 VDD VSS stand_in_cell
xr8c6 VDD VSS stand_in_cell
xr8c7 VDD VSS stand_in_cell
xr8c8 VDD VSS stand_in_cell
xr8c9 VDD VSS stand_in_cell
xr8c10 VDD VSS stand_in_cell
xr8c11 VDD VSS stand_in_cell
xr8c12 VDD VSS stand_in_cell
xr8c13 VDD VSS stand_in_cell
xr8c14 VDD VSS stand_in_cell
xr8c15 VDD VSS stand_in_cell
xr9c0 VDD VSS stand_in_cell
xr9c1 VDD VSS stand_in_cell
xr9c2 VDD VSS stand_in_cell
xr9c3 VDD VSS stand_in_cell
xr9c4 VDD VSS stand_in_cell
xr9c5 VDD VSS stand_in_cell
xr9c6 VDD VSS stand_in_cell
xr9c7 VDD VSS stand_in_cell
xr9c8 VDD VSS stand_in_cell
xr9c9 VDD VSS stand_in_cell
xr9c10 VDD VSS stand_in_cell
xr9c11 VDD VSS stand_in_cell
xr9c12 VDD VSS stand_in_cell
xr9c13 VDD VSS stand_in_cell
xr9c14 VDD VSS stand_in_cell
xr9c15 VDD VSS stand_in_cell
xr10c0 VDD VSS stand_in_cell
xr10c1 VDD VSS stand_in_cell
xr10c2 VDD VSS stand_in_cell
xr10c3 VDD VSS stand_in_cell
xr10c4 VDD VSS stand_in_cell
xr10c5 VDD VSS stand_in_cell
xr10c6 VDD VSS stand_in_cell
xr10c7 VDD VSS stand_in_cell
xr10c8 VDD VSS stand_in_cell
xr10c9 VDD VSS stand_in_cell
xr10c10 VDD VSS stand_in_cell
xr10c11 VDD VSS stand_in_cell
xr10c12 VDD VSS stand_in_cell
xr10c13 VDD VSS stand_in_cell
xr10c14 VDD VSS stand_in_cell
xr10c15 VDD VSS stand_in_cell
xr11c0 VDD VSS stand_in_cell
xr11c1 VDD VSS stand_in_cell
xr11c2 VDD VSS stand_in_cell
xr11c3 VDD VSS stand_in_cell
xr11c4 VDD VSS stand_in_cell
xr11c5 VDD VSS stand_in_cell
xr11c6 VDD VSS stand_in_cell
xr11c7 VDD VSS stand_in_cell
xr11c8 VDD VSS stand_in_cell
xr11c9 VDD VSS stand_in_cell
xr11c10 VDD VSS stand_in_cell
xr11c11 VDD VSS stand_in_cell
xr11c12 VDD VSS stand_in_cell
xr11c13 VDD VSS stand_in_cell
xr11c14 VDD VSS stand_in_cell
xr11c15 VDD VSS stand_in_cell
xr12c0 VDD VSS stand_in_cell
xr12c1 VDD VSS stand_in_cell
xr12c2 VDD VSS stand_in_cell
xr12c3 VDD VSS stand_in_cell
xr12c4 VDD VSS stand_in_cell
xr12c5 VDD VSS stand_in_cell
xr12c6 VDD VSS stand_in_cell
xr12c7 VDD VSS stand_in_cell
xr12c8 VDD VSS stand_in_cell
xr12c9 VDD VSS stand_in_cell
xr12c10 VDD VSS stand_in_cell
xr12c11 VDD VSS stand_in_cell
xr12c12 VDD VSS stand_in_cell
xr12c13 VDD VSS stand_in_cell
xr12c14 VDD VSS stand_in_cell
xr12c15 VDD VSS stand_in_cell
xr13c0 VDD VSS stand_in_cell
xr13c1 VDD VSS stand_in_cell
xr13c2 VDD VSS stand_in_cell
xr13c3 VDD VSS stand_in_cell
xr13c4 VDD VSS stand_in_cell
xr13c5 VDD VSS stand_in_cell
xr13c6 VDD VSS stand_in_cell
xr13c7 VDD VSS stand_in_cell
xr13c8 VDD VSS stand_in_cell
xr13c9 VDD VSS stand_in_cell
xr13c10 VDD VSS stand_in_cell
xr13c11 VDD VSS stand_in_cell
xr13c12 VDD VSS stand_in_cell
xr13c13 VDD VSS stand_in_cell
xr13c14 VDD VSS stand_in_cell
xr13c15 VDD VSS stand_in_cell
xr14c0 VDD VSS stand_in_cell
xr14c1 VDD VSS stand_in_cell
xr14c2 VDD VSS stand_in_cell
xr14c3 VDD VSS stand_in_cell
xr14c4 VDD VSS stand_in_cell
xr14c5 VDD VSS stand_in_cell
xr14c6 VDD VSS stand_in_cell
xr14c7 VDD VSS stand_in_cell
xr14c8 VDD VSS stand_in_cell
xr14c9 VDD VSS stand_in_cell
xr14c10 VDD VSS stand_in_cell
xr14c11 VDD VSS stand_in_cell
xr14c12 VDD VSS stand_in_cell
xr14c13 VDD VSS stand_in_cell
xr14c14 VDD VSS stand_in_cell
xr14c15 VDD VSS stand_in_cell
xr15c0 VDD VSS stand_in_cell
xr15c1 VDD VSS stand_in_cell
xr15c2 VDD VSS stand_in_cell
xr15c3 VDD VSS stand_in_cell
xr15c4 VDD VSS stand_in_cell
xr15c5 VDD VSS stand_in_cell
xr15c6 VDD VSS stand_in_cell
xr15c7 VDD VSS stand_in_cell
xr15c8 VDD VSS stand_in_cell
xr15c9 VDD VSS stand_in_cell
xr15c10 VDD VSS stand_in_cell
xr15c11 VDD VSS stand_in_cell
xr15c12 VDD VSS stand_in_cell
xr15c13 VDD VSS stand_in_cell
xr15c14 VDD VSS stand_in_cell
xr15c15 VDD VSS stand_in_cell
Rshort BL0 VSS 1
Cblb0 BLB0 VSS 7f
Cbl8 BL8 VSS 9f
Cwl0 WL0 VSS 30f
.ends array
