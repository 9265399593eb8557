* Control
.subckt control CLK RE WE PCH_B WLEN WDE RD LE VDD VSS

* clock buffer
XPC1 ckb CLK VDD VDD sg13_lv_pmos w=1.2u l=0.13u   ; light load on the bench's clock buffer
XNC1 ckb CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XPC2 ck ckb VDD VDD sg13_lv_pmos w=3u l=0.13u      ; fans out to four gates and the replica
XNC2 ck ckb VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* active cycle, act = RE + WE
XPA1 act_b_p RE VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; settles within the input setup time
XPA2 act_b WE act_b_p VDD sg13_lv_pmos w=0.6u l=0.13u
XNA1 act_b RE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XNA2 act_b WE VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPA3 act act_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNA3 act act_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* read decode, RD = RE and not WE
XPR1 we_b WE VDD VDD sg13_lv_pmos w=0.3u l=0.13u     ; one gate load
XNR1 we_b WE VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPR2 rd_b RE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPR3 rd_b we_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNR2 rd_b RE rd_n VSS sg13_lv_nmos w=0.6u l=0.13u
XNR3 rd_n we_b VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPR4 RD rd_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u   ; RD feeds the timer's three-input gate
XNR4 RD rd_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* wordline enable, WLEN = ck and act
* The gate drives the WLEN inverter directly. Two more stages once delayed WLEN behind precharge
* turning off, but they cost 110 ps of the clock-to-wordline budget at ss, and precharge still
* turns off two gate delays ahead of the row gate.
XPW1 wlen_b ck VDD VDD sg13_lv_pmos w=1u l=0.13u     ; fanout of about 2 into the WLEN driver
XPW2 wlen_b act VDD VDD sg13_lv_pmos w=1u l=0.13u
XNW1 wlen_b ck wlen_n VSS sg13_lv_nmos w=1u l=0.13u
XNW2 wlen_n act VSS VSS sg13_lv_nmos w=1u l=0.13u
XPW5 WLEN wlen_b VDD VDD sg13_lv_pmos w=3u l=0.13u   ; sixteen row gates and the decoder wire
XNW5 WLEN wlen_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u

* write enable, WDE = ck and WE and PCH_B
* PCH_B itself enters the gate, so the write drivers cannot turn on before precharge is off at
* any corner. With ck and WE alone the two paths were equally deep and WDE reached 10% about
* 60 ps before PCH_B reached 90%.
XPD1 wde_b ck VDD VDD sg13_lv_pmos w=0.6u l=0.13u    ; three-input NAND, WDE then follows in three stages
XPD2 wde_b WE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XPD6 wde_b PCH_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND6 wde_b PCH_B wde_n VSS sg13_lv_nmos w=0.8u l=0.13u   ; PCH_B rises last, so it sits next to the output
XND1 wde_n ck wde_m VSS sg13_lv_nmos w=0.8u l=0.13u      ; wider for the stack of three
XND2 wde_m WE VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XPD3 wde_1 wde_b VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XND3 wde_1 wde_b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPD4 wde_2 wde_1 VDD VDD sg13_lv_pmos w=1.5u l=0.13u
XND4 wde_2 wde_1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XPD5 WDE wde_2 VDD VDD sg13_lv_pmos w=4u l=0.13u    ; 32 write-driver gates across the columns
XND5 WDE wde_2 VSS VSS sg13_lv_nmos w=1.6u l=0.13u

* replica of the row path
* The replica copies the WLEN path, a row gate and a wordline driver into a
* wordline-sized load, so precharge and the latches wait for a wordline's fall at every corner.
XPF1 rep_b ck VDD VDD sg13_lv_pmos w=1u l=0.13u      ; the WLEN gate and stages, device for device
XPF2 rep_b VDD VDD VDD sg13_lv_pmos w=1u l=0.13u
XNF1 rep_b ck rep_n VSS sg13_lv_nmos w=1u l=0.13u
XNF2 rep_n VDD VSS VSS sg13_lv_nmos w=1u l=0.13u
XPF5 rep_en rep_b VDD VDD sg13_lv_pmos w=3u l=0.13u
XNF5 rep_en rep_b VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XCF1 rep_en VSS cparasitic c=15f                   ; estimate, sixteen row-gate inputs and the WLEN wire
XPF6 rep_row_b rep_en VDD VDD sg13_lv_pmos w=0.3u l=0.13u   ; row gate as in the decoder
XPF7 rep_row_b VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XPF8 rep_row_b VDD VDD VDD sg13_lv_pmos w=0.3u l=0.13u
XNF6 rep_row_b rep_en rep_n1 VSS sg13_lv_nmos w=0.45u l=0.13u
XNF7 rep_n1 VDD rep_n2 VSS sg13_lv_nmos w=0.45u l=0.13u
XNF8 rep_n2 VDD VSS VSS sg13_lv_nmos w=0.45u l=0.13u
Xrepdrv rep_row_b rep_wl VDD VSS wordline_driver
XCF2 rep_wl VSS cparasitic c=23.84f                 ; wordline wire of the drawn array, from its extraction
XGL VSS rep_wl VSS VSS sg13_lv_nmos w=7.2u l=0.13u ng=36   ; pass gates of 18 cells, grounded so they never leak

* delayed clock, two gates past the replica wordline
XPF9 rep_wl_b rep_wl VDD VDD sg13_lv_pmos w=0.6u l=0.13u   ; the two gate delays of margin
XNF9 rep_wl_b rep_wl VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XPF10 ck_d rep_wl_b VDD VDD sg13_lv_pmos w=1.2u l=0.13u
XNF10 ck_d rep_wl_b VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* precharge off while ck or ck_d is high
XPP1 pch_n_p ck VDD VDD sg13_lv_pmos w=2u l=0.13u    ; two in series, wide so precharge turns off early
XPP2 pch_n ck_d pch_n_p VDD sg13_lv_pmos w=2u l=0.13u
XNP1 pch_n ck VSS VSS sg13_lv_nmos w=1u l=0.13u
XNP2 pch_n ck_d VSS VSS sg13_lv_nmos w=1u l=0.13u
XPP3 pch_1 pch_n VDD VDD sg13_lv_pmos w=2.4u l=0.13u   ; also drives the LE stage
XNP3 pch_1 pch_n VSS VSS sg13_lv_nmos w=1u l=0.13u
XPP4 pch_2 pch_1 VDD VDD sg13_lv_pmos w=3u l=0.13u
XNP4 pch_2 pch_1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
XPP5 PCH_B pch_2 VDD VDD sg13_lv_pmos w=8u l=0.13u   ; 48 precharge gates across the columns
XNP5 PCH_B pch_2 VSS VSS sg13_lv_nmos w=3u l=0.13u

* latch enable, the complement of PCH_B
XPL1 LE pch_1 VDD VDD sg13_lv_pmos w=3u l=0.13u     ; 22 input latches
XNL1 LE pch_1 VSS VSS sg13_lv_nmos w=1.2u l=0.13u
.ends control
