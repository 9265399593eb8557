* Stand-in core for the crossing-offset bench, with amplifiers of known offset

* switches in place of the kit's devices, on for a gate 0.6 V past the bulk
.model stand_in_on_high sw vt=0.6 vh=0.01 ron=100 roff=1e12
.subckt sg13_lv_nmos d g s b w=1u l=1u mm_ok=1
S1 d s g b stand_in_on_high
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u mm_ok=1
S1 d s b g stand_in_on_high
.ends sg13_lv_pmos
.subckt cparasitic a b c=1f
C1 a b {c}
.ends cparasitic

* a cell with q at a level set by a parameter and qb at VDD
.subckt stand_in_cell VDD VSS level=0
Vq q_level VSS {level}
Rq q q_level 1k
Rqb qb VDD 1k
.ends stand_in_cell

* An amplifier that decides on BL - BLB - offset while SAE is high and stays unresolved within
* about a microvolt of its trip point. Its reset nodes sit reset_drop below VDD, and its latch_q
* sits latch_level above VSS and rises by latch_gain of the supply when it is set.
.subckt stand_in_amp BL BLB SAE Q VDD VSS offset=0 reset_drop=0 latch_level=0 latch_gain=1
Bsense sense VSS V = min(max(V(SAE, VSS) / V(VDD, VSS), 0), 1)
Bsign sign VSS V = tanh((V(BL) - V(BLB) - {offset}) / 1e-6)
Bdrain drain_bl_level VSS V = V(VDD, VSS) * (1 - V(sense) * (1 + V(sign)) / 2) - {reset_drop}
Bdrain_b drain_blb_level VSS V = V(VDD, VSS) * (1 - V(sense) * (1 - V(sign)) / 2) - {reset_drop}
Btail tail_level VSS V = (1 - V(sense)) * (min(V(BL), V(BLB)) - 0.04)
Blatch latch_q_level VSS V = {latch_level} + {latch_gain} * V(VDD, VSS) * V(sense) * (1 + V(sign)) / 2
Blatch_b latch_qb_level VSS V = V(VDD, VSS) - V(latch_q_level, VSS) + {latch_level}
* KLU takes an .ic only on a node with a conductance of its own, so each node has a resistor.
Rdrain_bl drain_bl drain_bl_level 10
Rdrain_blb drain_blb drain_blb_level 10
Rout_bl out_bl drain_bl_level 10
Rout_blb out_blb drain_blb_level 10
Rtail tail tail_level 10
Rlatch_q latch_q latch_q_level 10
Rlatch_qb latch_qb latch_qb_level 10
RQ Q latch_q_level 10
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
xr3c6 VDD VSS stand_in_cell level={cell_level}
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

* Every line carries 40 fF and is precharged while PCH_B is low. The wordlines are held off,
* WL5 at a level set by a parameter, and BL7 can be held at VDD through stuck_ohms.
.subckt core BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1 BLB2
+ BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3 WL4 WL5
+ WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B WDE SAE D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11
+ D12 D13 D14 D15 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14 DB15 Q0 Q1 Q2 Q3
+ Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 A0 A1 A2 A3 WLEN VDD VSS
xarray VDD VSS stand_in_cells
xsense0 BL0 BLB0 SAE Q0 VDD VSS stand_in_amp
Cbl0 BL0 VSS 40f
Cblb0 BLB0 VSS 40f
Spbl0 BL0 VDD VDD PCH_B stand_in_on_high
Spblb0 BLB0 VDD VDD PCH_B stand_in_on_high
xsense1 BL1 BLB1 SAE Q1 VDD VSS stand_in_amp
Cbl1 BL1 VSS 40f
Cblb1 BLB1 VSS 40f
Spbl1 BL1 VDD VDD PCH_B stand_in_on_high
Spblb1 BLB1 VDD VDD PCH_B stand_in_on_high
xsense2 BL2 BLB2 SAE Q2 VDD VSS stand_in_amp
Cbl2 BL2 VSS 40f
Cblb2 BLB2 VSS 40f
Spbl2 BL2 VDD VDD PCH_B stand_in_on_high
Spblb2 BLB2 VDD VDD PCH_B stand_in_on_high
xsense3 BL3 BLB3 SAE Q3 VDD VSS stand_in_amp latch_level={latch_level3}
Cbl3 BL3 VSS 40f
Cblb3 BLB3 VSS 40f
Spbl3 BL3 VDD VDD PCH_B stand_in_on_high
Spblb3 BLB3 VDD VDD PCH_B stand_in_on_high
xsense4 BL4 BLB4 SAE Q4 VDD VSS stand_in_amp
Cbl4 BL4 VSS 40f
Cblb4 BLB4 VSS 40f
Spbl4 BL4 VDD VDD PCH_B stand_in_on_high
Spblb4 BLB4 VDD VDD PCH_B stand_in_on_high
xsense5 BL5 BLB5 SAE Q5 VDD VSS stand_in_amp
Cbl5 BL5 VSS 40f
Cblb5 BLB5 VSS 40f
Spbl5 BL5 VDD VDD PCH_B stand_in_on_high
Spblb5 BLB5 VDD VDD PCH_B stand_in_on_high
xsense6 BL6 BLB6 SAE Q6 VDD VSS stand_in_amp offset={offset6} reset_drop={reset_drop6} latch_gain={latch_gain6}
Cbl6 BL6 VSS 40f
Cblb6 BLB6 VSS 40f
Spbl6 BL6 VDD VDD PCH_B stand_in_on_high
Spblb6 BLB6 VDD VDD PCH_B stand_in_on_high
xsense7 BL7 BLB7 SAE Q7 VDD VSS stand_in_amp
Cbl7 BL7 VSS 40f
Cblb7 BLB7 VSS 40f
Spbl7 BL7 VDD VDD PCH_B stand_in_on_high
Spblb7 BLB7 VDD VDD PCH_B stand_in_on_high
xsense8 BL8 BLB8 SAE Q8 VDD VSS stand_in_amp
Cbl8 BL8 VSS 40f
Cblb8 BLB8 VSS 40f
Spbl8 BL8 VDD VDD PCH_B stand_in_on_high
Spblb8 BLB8 VDD VDD PCH_B stand_in_on_high
xsense9 BL9 BLB9 SAE Q9 VDD VSS stand_in_amp
Cbl9 BL9 VSS 40f
Cblb9 BLB9 VSS 40f
Spbl9 BL9 VDD VDD PCH_B stand_in_on_high
Spblb9 BLB9 VDD VDD PCH_B stand_in_on_high
xsense10 BL10 BLB10 SAE Q10 VDD VSS stand_in_amp offset={offset10}
Cbl10 BL10 VSS 40f
Cblb10 BLB10 VSS 40f
Spbl10 BL10 VDD VDD PCH_B stand_in_on_high
Spblb10 BLB10 VDD VDD PCH_B stand_in_on_high
xsense11 BL11 BLB11 SAE Q11 VDD VSS stand_in_amp
Cbl11 BL11 VSS 40f
Cblb11 BLB11 VSS 40f
Spbl11 BL11 VDD VDD PCH_B stand_in_on_high
Spblb11 BLB11 VDD VDD PCH_B stand_in_on_high
xsense12 BL12 BLB12 SAE Q12 VDD VSS stand_in_amp
Cbl12 BL12 VSS 40f
Cblb12 BLB12 VSS 40f
Spbl12 BL12 VDD VDD PCH_B stand_in_on_high
Spblb12 BLB12 VDD VDD PCH_B stand_in_on_high
xsense13 BL13 BLB13 SAE Q13 VDD VSS stand_in_amp
Cbl13 BL13 VSS 40f
Cblb13 BLB13 VSS 40f
Spbl13 BL13 VDD VDD PCH_B stand_in_on_high
Spblb13 BLB13 VDD VDD PCH_B stand_in_on_high
xsense14 BL14 BLB14 SAE Q14 VDD VSS stand_in_amp
Cbl14 BL14 VSS 40f
Cblb14 BLB14 VSS 40f
Spbl14 BL14 VDD VDD PCH_B stand_in_on_high
Spblb14 BLB14 VDD VDD PCH_B stand_in_on_high
xsense15 BL15 BLB15 SAE Q15 VDD VSS stand_in_amp
Cbl15 BL15 VSS 40f
Cblb15 BLB15 VSS 40f
Spbl15 BL15 VDD VDD PCH_B stand_in_on_high
Spblb15 BLB15 VDD VDD PCH_B stand_in_on_high
Rwl0 WL0 VSS 1k
Rwl1 WL1 VSS 1k
Rwl2 WL2 VSS 1k
Rwl3 WL3 VSS 1k
Rwl4 WL4 VSS 1k
Vwl5 wl_level5 VSS {wl_level}
Rwl5 WL5 wl_level5 1k
Rwl6 WL6 VSS 1k
Rwl7 WL7 VSS 1k
Rwl8 WL8 VSS 1k
Rwl9 WL9 VSS 1k
Rwl10 WL10 VSS 1k
Rwl11 WL11 VSS 1k
Rwl12 WL12 VSS 1k
Rwl13 WL13 VSS 1k
Rwl14 WL14 VSS 1k
Rwl15 WL15 VSS 1k
Rstuck BL7 VDD {stuck_ohms}
.ends core
