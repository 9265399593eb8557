* StrongARM sense amplifier

.subckt sense_amp BL BLB SAE Q VDD VSS

* input pair
* 1.8 um2 each for 2.9 mV of threshold sigma, which reaches the input one for one. Length 0.3 um
* keeps the 2 nm length spread at 0.7%, a term of 0.7 mV at tt and 1.5 mV at ff.
XMIN1 drain_bl BL tail VSS sg13_lv_nmos w=6u l=0.3u
XMIN2 drain_blb BLB tail VSS sg13_lv_nmos w=6u l=0.3u

* tail
* Width sets the resolve time. It leaks 2.3 nA at ff in standby, the largest share of the column.
XMTAIL tail SAE VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* drain capacitors
* 26 fF on each input drain lengthens the integration, so the latch NMOS offset reaches the
* input at 1.07 times its threshold at tt instead of 2.6. MIM because a MOS capacitor of the same
* value draws about 5 nA of gate current at ff with the node at VDD in standby.
* Drawn 2.68 by 6.59 um, the area of a 4.2 um square within 0.2%, so that both stack in one
* column over the amplifier. A square would need a 5.4 um Metal5 plate, wider than the slot.
* The drains are the Metal5 plates and VSS the TopMetal1 over both, because TopMetal1 pads
* for the drains at the cell's ends would not fit its 17.1 um. The top plate is the first
* terminal, so VSS comes first.
XCD1 VSS drain_bl cap_cmim w=2.68u l=6.59u
XCD2 VSS drain_blb cap_cmim w=2.68u l=6.59u

* cross-coupled NMOS
* Largest offset term but at ss, 1.6 um2 for 3.1 mV at the device and 3.3 mV at the input (tt).
* A longer device of the same area is slower and no better, because its sensitivity rises with
* its capacitance.
XMN1 out_bl out_blb drain_bl VSS sg13_lv_nmos w=4u l=0.4u
XMN2 out_blb out_bl drain_blb VSS sg13_lv_nmos w=4u l=0.4u

* cross-coupled PMOS
* Sensitivity 0.15 of its threshold at tt. Length 0.3 um halves the length-spread term of a
* minimum device.
XMP1 out_bl out_blb VDD VDD sg13_lv_pmos w=1.2u l=0.3u
XMP2 out_blb out_bl VDD VDD sg13_lv_pmos w=1.2u l=0.3u

* reset while SAE low
* Near minimum to keep the SAE load small. They bring the drains and their capacitors within
* 10 mV of VDD in 3.3 ns at ss, inside the 4.8 ns that SAE is low. They are on with no drain
* voltage in standby, so they do not leak.
XMR1 out_bl SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XMR2 out_blb SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XMR3 drain_bl SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMR4 drain_blb SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* output inverters
* The latch must not load the StrongARM outputs directly, because its state changed their
* capacitance and gave 3 mV of data-dependent offset. The PMOS switches the inverter as the
* output falls and is long for leakage. The minimum NMOS only restores it during reset and
* keeps the switching point below the level where both outputs stall before they resolve.
XMB1N sense_bl out_bl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB1P sense_bl out_bl VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XMB2N sense_blb out_blb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB2P sense_blb out_blb VDD VDD sg13_lv_pmos w=0.6u l=0.25u

* set and reset drivers
* NMOS pulls the latch input low and is off in standby, so it stays narrow. PMOS restores only.
XMB3N set_b sense_bl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB3P set_b sense_bl VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XMB4N reset_b sense_blb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB4P reset_b sense_blb VDD VDD sg13_lv_pmos w=0.3u l=0.25u

* NAND set-reset latch
* Set pull-ups flip the latch and are at 0.18 um for leakage. The feedback PMOS only holds
* its node, so it is long. The input NMOS sits at the bottom of each stack.
XML1 latch_q set_b VDD VDD sg13_lv_pmos w=0.8u l=0.18u
XML2 latch_q latch_qb VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XML3 latch_q latch_qb nand_q VSS sg13_lv_nmos w=0.6u l=0.13u
XML4 nand_q set_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XML5 latch_qb reset_b VDD VDD sg13_lv_pmos w=0.8u l=0.18u
XML6 latch_qb latch_q VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XML7 latch_qb latch_q nand_qb VSS sg13_lv_nmos w=0.6u l=0.13u
XML8 nand_qb reset_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* Q buffer
* Drives an sg13g2_buf_1 and 10 fF in 0.15 ns at ss. PMOS at 0.25 um for 1.1 nA off-current.
XMQN Q latch_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMQP Q latch_qb VDD VDD sg13_lv_pmos w=1.6u l=0.25u

.ends sense_amp
