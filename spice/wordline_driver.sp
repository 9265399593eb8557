* Wordline driver

.subckt wordline_driver ROW_B WL VDD VSS

* invert the row select
* Small input load on the row gate. The PMOS is off in standby, so L=0.18u.
XM1 s1 ROW_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM2 s1 ROW_B VDD VDD sg13_lv_pmos w=0.60u l=0.18u

* taper to the output stage
* The NMOS is off in standby and is kept at the width the rise needs. The PMOS is on in standby,
* so it stays at minimum length and is sized for the fall.
XM3 s2 s1 VSS VSS sg13_lv_nmos w=0.60u l=0.13u
XM4 s2 s1 VDD VDD sg13_lv_pmos w=1.20u l=0.13u

* drive the wordline
* The PMOS holds 1.32 V off in standby at ff, so L=0.18u leaks about a third of the minimum length.
* Widths meet 0.40 ns at ss into 16 cells and wire (about 16 fF), with the fall matched to the rise.
XM5 WL s2 VSS VSS sg13_lv_nmos w=1.00u l=0.13u
XM6 WL s2 VDD VDD sg13_lv_pmos w=2.40u l=0.18u

.ends wordline_driver
