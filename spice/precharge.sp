* Bitline precharge

.subckt precharge BL BLB PCH_B VDD

* pull-ups
* The drawn line is 31 fF on an even column and 37 fF on an odd one, with its crossing. They
* restore it from a full swing to within 10 mV of VDD 0.84 ns after PCH_B falls at ss, against the
* macro's 3.24 ns low phase. They are on with no drain voltage in standby, so their size costs no
* leakage.
XMP1 BL PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP2 BLB PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* equaliser
* Brings the drawn lines within 10 mV of each other 0.68 ns after PCH_B falls at ss, and within
* 1 uV by the end of the 3.24 ns low phase.
XMEQ BL PCH_B BLB VDD sg13_lv_pmos w=0.5u l=0.13u

.ends precharge
