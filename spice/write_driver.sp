* Column write driver
.subckt write_driver BL BLB D DB WDE VSS
XMBL1 BL WDE stack_bl VSS sg13_lv_nmos w=0.8u l=0.13u
XMBL2 stack_bl DB VSS VSS sg13_lv_nmos w=2u l=0.13u
XMBLB1 BLB WDE stack_blb VSS sg13_lv_nmos w=0.8u l=0.13u
XMBLB2 stack_blb D VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends
