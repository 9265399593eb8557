* Wordline driver

.subckt wordline_driver ROW_B WL VDD VSS

* invert the row select
* Small input load on the row gate. The PMOS is off in standby, so L=0.18u.
XM1 s1 ROW_B VSS VSS sg13_lv_nmos w=0.30u l=0.13u
XM2 s1 ROW_B VDD VDD sg13_lv_pmos w=0.60u l=0.18u

* taper to the output stage
* The NMOS is off in standby and is kept at the width the rise needs. The PMOS is on in standby,
* so it stays at minimum length and is sized for the fall. A stage ratio of about 2.3 to the
* output, drawn as three fingers of 0.335u and 0.665u. Wider (1.2u and 2.4u) loaded the first
* stage and was 9 ps slower at ss.
XM3 s2 s1 VSS VSS sg13_lv_nmos w=1.005u l=0.13u
XM4 s2 s1 VDD VDD sg13_lv_pmos w=1.995u l=0.13u

* drive the wordline
* The PMOS holds 1.32 V off in standby at ff, so L=0.18u leaks about a third of the minimum length.
* Widths are set for the drawn wordline, 16 pass-gate pairs and 32.7 fF of extracted wire, about
* twice the estimate the first sizing used (failure notes, Wordline driver on the drawn array).
XM5 WL s2 VSS VSS sg13_lv_nmos w=2.20u l=0.13u
XM6 WL s2 VDD VDD sg13_lv_pmos w=5.00u l=0.18u

.ends wordline_driver
