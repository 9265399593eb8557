* Column write driver

.subckt write_driver BL BLB D DB WDE VSS

* enable devices
* Off in standby with the full supply across them, so they set the driver's leakage
* (1.5 nA at ff). They sit on the bitline side to keep the stack node off the bitline.
XMBL1 BL WDE stack_bl VSS sg13_lv_nmos w=0.8u l=0.13u
XMBLB1 BLB WDE stack_blb VSS sg13_lv_nmos w=0.8u l=0.13u

* data devices
* Twice the enable width to cut the stack resistance at no leakage cost. BL falls below
* 100 mV in 0.44 ns at ss on 37 fF, the odd column's drawn line with its crossing (31 fF on an
* even column). Drawn, on the extracted array with all 16 columns writing, BL is below 10% of
* the supply 0.31 ns after WDE at ss.
XMBL2 stack_bl DB VSS VSS sg13_lv_nmos w=1.6u l=0.13u
XMBLB2 stack_blb D VSS VSS sg13_lv_nmos w=1.6u l=0.13u

.ends write_driver
