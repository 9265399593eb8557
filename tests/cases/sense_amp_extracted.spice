* sense_amp, extracted by Magic, cut down to the devices up to the output inverters
.subckt sense_amp BL BLB SAE Q VDD VSS
X0 tail BL drain_bl VSS sg13_lv_nmos ad=0.51p pd=3.34u as=0.9p ps=6.6u w=3u l=0.3u
X1 drain_bl BL tail VSS sg13_lv_nmos ad=0.9p pd=6.6u as=0.51p ps=3.34u w=3u l=0.3u
X2 drain_blb BLB tail VSS sg13_lv_nmos ad=0.9p pd=6.6u as=0.51p ps=3.34u w=3u l=0.3u
X3 tail BLB drain_blb VSS sg13_lv_nmos ad=0.51p pd=3.34u as=0.9p ps=6.6u w=3u l=0.3u
X4 tail VSS tail VSS sg13_lv_nmos ad=0.51p pd=3.34u as=0.51p ps=3.34u w=3u l=0.3u
X5 drain_bl VSS drain_bl VSS sg13_lv_nmos ad=0.51p pd=3.34u as=0.51p ps=3.34u w=3u l=0.3u
X6 tail SAE VSS VSS sg13_lv_nmos ad=0.204p pd=1.54u as=0.204p ps=1.54u w=1.2u l=0.13u
X7 out_bl out_blb drain_bl VSS sg13_lv_nmos ad=0.34p pd=2.34u as=0.34p ps=2.34u w=2u l=0.4u
X8 drain_bl out_blb out_bl VSS sg13_lv_nmos ad=0.34p pd=2.34u as=0.34p ps=2.34u w=2u l=0.4u
X9 out_blb out_bl drain_blb VSS sg13_lv_nmos ad=0.34p pd=2.34u as=0.34p ps=2.34u w=2u l=0.4u
X10 drain_blb out_bl out_blb VSS sg13_lv_nmos ad=0.34p pd=2.34u as=0.34p ps=2.34u w=2u l=0.4u
X11 out_bl out_blb VDD VDD sg13_lv_pmos ad=0.204p pd=1.54u as=0.204p ps=1.54u w=1.2u l=0.3u
X12 VDD out_bl out_blb VDD sg13_lv_pmos ad=0.204p pd=1.54u as=0.204p ps=1.54u w=1.2u l=0.3u
X13 out_bl SAE VDD VDD sg13_lv_pmos ad=34f pd=0.74u as=34f ps=0.74u w=0.2u l=0.13u
X14 out_blb SAE VDD VDD sg13_lv_pmos ad=34f pd=0.74u as=34f ps=0.74u w=0.2u l=0.13u
X15 VDD SAE drain_bl VDD sg13_lv_pmos ad=25.5f pd=0.64u as=25.5f ps=0.64u w=0.15u l=0.13u
X16 drain_blb SAE VDD VDD sg13_lv_pmos ad=25.5f pd=0.64u as=25.5f ps=0.64u w=0.15u l=0.13u
X17 sense_bl out_bl VSS VSS sg13_lv_nmos ad=25.5f pd=0.64u as=25.5f ps=0.64u w=0.15u l=0.13u
X18 VDD out_bl sense_bl VDD sg13_lv_pmos ad=0.102p pd=1.54u
+ as=0.102p ps=1.54u w=0.6u l=0.25u
X19 sense_blb out_blb VSS VSS sg13_lv_nmos ad=25.5f pd=0.64u as=25.5f ps=0.64u w=0.15u l=0.13u
X20 sense_blb out_blb VDD VDD sg13_lv_pmos ad=0.102p pd=1.54u as=0.102p ps=1.54u w=0.6u l=0.25u
X21 VDD VDD VDD VDD sg13_lv_pmos ad=0.102p pd=1.54u as=0.102p ps=1.54u w=0.6u l=0.25u
X22 drain_bl VSS cap_cmim w=4.2u l=4.2u
X23 drain_blb VSS cap_cmim w=4.2u l=4.2u
Cw0 drain_bl VSS 1.21e-15
Cw1 drain_blb VSS 1.19e-15
Cw2 out_bl out_blb 3.4e-16
.ends sense_amp
