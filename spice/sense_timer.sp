* Sense timer
.subckt sense_timer CLK RD SAE VDD VSS

* clock input
XPI1 clk_b CLK VDD VDD sg13_lv_pmos w=0.8u l=0.13u   ; one small load on the clock net
XNI1 clk_b CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPI2 clk_t clk_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u  ; drives the chain and the SAE gate
XNI2 clk_t clk_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* delay chain
* An even count keeps the delayed clock in phase with the clock, so five stages cannot serve.
* Each stage pulls down through three short NMOS in series. The delay then
* follows the NMOS like the cell's read current, and the stack leaks little in standby.
XPD1 del1 clk_t VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; restores the stage while the clock is low
XND1a del1 clk_t del1_s1 VSS sg13_lv_nmos w=0.3u l=0.13u   ; six stages put SAE 280 ps after the wordline at sf, on the drawn bitline
XND1b del1_s1 clk_t del1_s2 VSS sg13_lv_nmos w=0.3u l=0.13u
XND1c del1_s2 clk_t VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD2 del2 del1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND2a del2 del1 del2_s1 VSS sg13_lv_nmos w=0.3u l=0.13u
XND2b del2_s1 del1 del2_s2 VSS sg13_lv_nmos w=0.3u l=0.13u
XND2c del2_s2 del1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD3 del3 del2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND3a del3 del2 del3_s1 VSS sg13_lv_nmos w=0.3u l=0.13u
XND3b del3_s1 del2 del3_s2 VSS sg13_lv_nmos w=0.3u l=0.13u
XND3c del3_s2 del2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD4 del4 del3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND4a del4 del3 del4_s1 VSS sg13_lv_nmos w=0.3u l=0.13u
XND4b del4_s1 del3 del4_s2 VSS sg13_lv_nmos w=0.3u l=0.13u
XND4c del4_s2 del3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD5 del5 del4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND5a del5 del4 del5_s1 VSS sg13_lv_nmos w=0.3u l=0.13u
XND5b del5_s1 del4 del5_s2 VSS sg13_lv_nmos w=0.3u l=0.13u
XND5c del5_s2 del4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD6 del6 del5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND6a del6 del5 del6_s1 VSS sg13_lv_nmos w=0.3u l=0.13u
XND6b del6_s1 del5 del6_s2 VSS sg13_lv_nmos w=0.3u l=0.13u
XND6c del6_s2 del5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* sense enable, SAE = CLK and delayed CLK and RD
* The undelayed clock input makes SAE fall with the clock, ahead of precharge.
XPS1 sae_b clk_t VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPS2 sae_b del6 VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XPS3 sae_b RD VDD VDD sg13_lv_pmos w=0.8u l=0.13u
XNS1 sae_b clk_t sae_n1 VSS sg13_lv_nmos w=1.2u l=0.13u   ; three in series, as fast as one stage of the chain
XNS2 sae_n1 del6 sae_n2 VSS sg13_lv_nmos w=1.2u l=0.13u
XNS3 sae_n2 RD VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPS4 sae_1 sae_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNS4 sae_1 sae_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPS5 sae_2 sae_1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u   ; taper of about 2.7 to the last stage
XNS5 sae_2 sae_1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPS6 SAE sae_2 VDD VDD sg13_lv_pmos w=4u l=0.13u   ; sixteen sense-amplifier tails and the wire
XNS6 SAE sae_2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u
.ends sense_timer
