* 6T bitcell

.subckt bitcell BL BLB WL VDD VNW VSS

* pull-downs
* Width 0.40 um gives a cell ratio of 2 against the pass gate for the read lobe at fs and keeps the
* largest threshold term of the lobe at 17 mV. Length stays at the minimum because a longer NMOS leaks more.
XM1 q qb VSS VSS sg13_lv_nmos w=0.40u l=0.13u
XM2 qb q VSS VSS sg13_lv_nmos w=0.40u l=0.13u

* pull-ups
* Minimum width so that the pass gate wins a write. Length 0.25 um cuts the PMOS off-current at ff and
* weakens it further for writes, at a cost of about 9 mV of read margin.
XM3 q qb VDD VNW sg13_lv_pmos w=0.15u l=0.25u
XM4 qb q VDD VNW sg13_lv_pmos w=0.15u l=0.25u

* pass gates
* Width 0.20 um sets the read current (above 30 uA at ss and sf) and the write strength. It is not
* at the minimum of 0.15 um because a narrower pass gate leaked more in this kit. Minimum length for
* the off-current onto a precharged bitline.
XM5 BL WL q VSS sg13_lv_nmos w=0.20u l=0.13u
XM6 BLB WL qb VSS sg13_lv_nmos w=0.20u l=0.13u

.ends bitcell
