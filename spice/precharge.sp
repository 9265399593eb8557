* Bitline precharge
.subckt precharge BL BLB PCH_B VDD
XMP1 BL PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP2 BLB PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMEQ BL PCH_B BLB VDD sg13_lv_pmos w=0.5u l=0.13u
.ends
