* Input latch

.subckt input_latch D LE Q QB VDD VSS

* make LE_B locally
* Minimum NMOS to keep the shared LE net light. The PMOS is off in standby (LE high), so L=0.18u.
XM1 LE_B LE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM2 LE_B LE VDD VDD sg13_lv_pmos w=0.30u l=0.18u

* pass D while LE is high
* Minimum devices, since 22 of these gates hang on LE.
XM3 D LE store VSS sg13_lv_nmos w=0.15u l=0.13u
XM4 D LE_B store VDD sg13_lv_pmos w=0.15u l=0.13u

* invert the stored value
* Minimum NMOS and a long PMOS set the leakage of whichever device is off.
XM5 store_b store VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM6 store_b store VDD VDD sg13_lv_pmos w=0.30u l=0.18u

* hold while LE is low
* Both stacks are cut while the latch is open, so D never fights the loop and minimum devices do.
XM7 fb_n store_b VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XM8 store LE_B fb_n VSS sg13_lv_nmos w=0.15u l=0.13u
XM9 fb_p store_b VDD VDD sg13_lv_pmos w=0.15u l=0.18u
XM10 store LE fb_p VDD sg13_lv_pmos w=0.15u l=0.18u

* buffer the outputs
* Sized for about 10 fF of decoder or control gates and wire. One device of each is off in standby,
* so the NMOS stays near minimum and the PMOS is long.
XM11 Q store_b VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM12 Q store_b VDD VDD sg13_lv_pmos w=0.60u l=0.18u
XM13 QB store VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM14 QB store VDD VDD sg13_lv_pmos w=0.60u l=0.18u

.ends input_latch
