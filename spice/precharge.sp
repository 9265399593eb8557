* Bitline precharge

.subckt precharge BL BLB PCH_B VDD

* pull-ups
* Restore 37 fF from a full swing to within 10 mV of VDD in 1.3 ns at ss, against 3 ns allowed.
* They are on with no drain voltage in standby, so their size costs no leakage.
XMP1 BL PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u
XMP2 BLB PCH_B VDD VDD sg13_lv_pmos w=0.5u l=0.13u

* equaliser
* Brings the lines within 10 mV of each other in 0.84 ns at ss, and in 0.46 ns after PCH_B
* falls with the drawn cell on the extracted array, against the 4 ns low phase.
XMEQ BL PCH_B BLB VDD sg13_lv_pmos w=0.5u l=0.13u

.ends precharge
