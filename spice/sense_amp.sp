* StrongARM sense amplifier
.subckt sense_amp BL BLB SAE Q VDD VSS

* input pair and tail
XMIN1 drain_bl BL tail VSS sg13_lv_nmos w=4u l=0.3u
XMIN2 drain_blb BLB tail VSS sg13_lv_nmos w=4u l=0.3u
XMTAIL tail SAE VSS VSS sg13_lv_nmos w=1.2u l=0.13u

XCD1 drain_bl VSS cap_cmim w=4.2u l=4.2u
XCD2 drain_blb VSS cap_cmim w=4.2u l=4.2u

* cross-coupled latch
XMN1 out_bl out_blb drain_bl VSS sg13_lv_nmos w=4u l=0.4u
XMN2 out_blb out_bl drain_blb VSS sg13_lv_nmos w=4u l=0.4u
XMP1 out_bl out_blb VDD VDD sg13_lv_pmos w=1.2u l=0.3u
XMP2 out_blb out_bl VDD VDD sg13_lv_pmos w=1.2u l=0.3u

* reset while SAE low
XMR1 out_bl SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XMR2 out_blb SAE VDD VDD sg13_lv_pmos w=0.2u l=0.13u
XMR3 drain_bl SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XMR4 drain_blb SAE VDD VDD sg13_lv_pmos w=0.15u l=0.13u

* output buffers
XMB1N set_bl out_bl VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB1P set_bl out_bl VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XMB2N set_blb out_blb VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMB2P set_blb out_blb VDD VDD sg13_lv_pmos w=0.6u l=0.25u
XMB3N set_b set_bl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB3P set_b set_bl VDD VDD sg13_lv_pmos w=0.3u l=0.25u
XMB4N reset_b set_blb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XMB4P reset_b set_blb VDD VDD sg13_lv_pmos w=0.3u l=0.25u

* NAND set-reset latch
XML1 latch_q set_b VDD VDD sg13_lv_pmos w=0.8u l=0.18u
XML2 latch_q latch_qb VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XML3 latch_q latch_qb nand_q VSS sg13_lv_nmos w=0.6u l=0.13u
XML4 nand_q set_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XML5 latch_qb reset_b VDD VDD sg13_lv_pmos w=0.8u l=0.18u
XML6 latch_qb latch_q VDD VDD sg13_lv_pmos w=0.3u l=0.3u
XML7 latch_qb latch_q nand_qb VSS sg13_lv_nmos w=0.6u l=0.13u
XML8 nand_qb reset_b VSS VSS sg13_lv_nmos w=0.8u l=0.13u

* Q buffer
XMQN Q latch_qb VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XMQP Q latch_qb VDD VDD sg13_lv_pmos w=1.6u l=0.25u
.ends
