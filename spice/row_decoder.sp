* Row decoder

.subckt row_decoder A0 A1 A2 A3 WLEN ROW_B0 ROW_B1 ROW_B2 ROW_B3 ROW_B4 ROW_B5 ROW_B6 ROW_B7 ROW_B8 ROW_B9 ROW_B10 ROW_B11 ROW_B12 ROW_B13 ROW_B14 ROW_B15 VDD VSS

* complement the address
* The address and its complement run side by side on Metal3, about 3.5 fF apart, and switch in
* opposite directions, so both devices are the widest single finger that the drawn row takes.
* The PMOS stays long, because it is off in standby whenever its bit is high.
XMA0N A0_B A0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMA0P A0_B A0 VDD VDD sg13_lv_pmos w=1.00u l=0.18u
XMA1N A1_B A1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMA1P A1_B A1 VDD VDD sg13_lv_pmos w=1.00u l=0.18u
XMA2N A2_B A2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMA2P A2_B A2 VDD VDD sg13_lv_pmos w=1.00u l=0.18u
XMA3N A3_B A3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMA3P A3_B A3 VDD VDD sg13_lv_pmos w=1.00u l=0.18u

* predecode A1A0 to LO0..3 and A3A2 to HI0..3
* The address changes as late as 0.5 ns before the clock edge, so the lines must settle by the
* time WLEN rises. The 0.45u stack and PMOS drive the line driver's gates in about 120 ps at ss.
* Only the selected gate has its PMOS off in standby, so they stay long.
XMLO0N1 LO0_B A0_B LO0_S VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO0N2 LO0_S A1_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO0P1 LO0_B A0_B VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMLO0P2 LO0_B A1_B VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMLO1N1 LO1_B A0 LO1_S VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO1N2 LO1_S A1_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO1P1 LO1_B A0 VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMLO1P2 LO1_B A1_B VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMLO2N1 LO2_B A0_B LO2_S VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO2N2 LO2_S A1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO2P1 LO2_B A0_B VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMLO2P2 LO2_B A1 VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMLO3N1 LO3_B A0 LO3_S VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO3N2 LO3_S A1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO3P1 LO3_B A0 VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMLO3P2 LO3_B A1 VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMHI0N1 HI0_B A2_B HI0_S VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI0N2 HI0_S A3_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI0P1 HI0_B A2_B VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMHI0P2 HI0_B A3_B VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMHI1N1 HI1_B A2 HI1_S VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI1N2 HI1_S A3_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI1P1 HI1_B A2 VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMHI1P2 HI1_B A3_B VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMHI2N1 HI2_B A2_B HI2_S VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI2N2 HI2_S A3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI2P1 HI2_B A2_B VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMHI2P2 HI2_B A3 VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMHI3N1 HI3_B A2 HI3_S VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI3N2 HI3_S A3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI3P1 HI3_B A2 VDD VDD sg13_lv_pmos w=0.45u l=0.18u
XMHI3P2 HI3_B A3 VDD VDD sg13_lv_pmos w=0.45u l=0.18u

* drive the predecoded lines
* Each line carries four row gates and 10 to 22 fF of drawn wire, 7.6 fF of it to each neighbour.
* The PMOS is at minimum length although three of four are off in standby: at L=0.18u the line
* rose too slowly for the row gates to settle before WLEN at ss, and the minimum length costs
* about 17 nA of the macro's leakage at ff.
XMLO0IN LO0 LO0_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO0IP LO0 LO0_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMLO1IN LO1 LO1_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO1IP LO1 LO1_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMLO2IN LO2 LO2_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO2IP LO2 LO2_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMLO3IN LO3 LO3_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMLO3IP LO3 LO3_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMHI0IN HI0 HI0_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI0IP HI0 HI0_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMHI1IN HI1 HI1_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI1IP HI1 HI1_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMHI2IN HI2 HI2_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI2IP HI2 HI2_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u
XMHI3IN HI3 HI3_B VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMHI3IP HI3 HI3_B VDD VDD sg13_lv_pmos w=1.00u l=0.13u

* gate each row with WLEN
* WLEN sits next to the output because it arrives last. A 0.45u three-high stack and 0.30u PMOS
* balance rise and fall into the driver while keeping WLEN near 14 fF for all 16 rows.
XMR0N1 ROW_B0 WLEN R0_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR0N2 R0_S1 LO0 R0_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR0N3 R0_S2 HI0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR0P1 ROW_B0 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR0P2 ROW_B0 LO0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR0P3 ROW_B0 HI0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR1N1 ROW_B1 WLEN R1_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR1N2 R1_S1 LO1 R1_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR1N3 R1_S2 HI0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR1P1 ROW_B1 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR1P2 ROW_B1 LO1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR1P3 ROW_B1 HI0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR2N1 ROW_B2 WLEN R2_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR2N2 R2_S1 LO2 R2_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR2N3 R2_S2 HI0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR2P1 ROW_B2 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR2P2 ROW_B2 LO2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR2P3 ROW_B2 HI0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR3N1 ROW_B3 WLEN R3_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR3N2 R3_S1 LO3 R3_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR3N3 R3_S2 HI0 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR3P1 ROW_B3 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR3P2 ROW_B3 LO3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR3P3 ROW_B3 HI0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR4N1 ROW_B4 WLEN R4_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR4N2 R4_S1 LO0 R4_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR4N3 R4_S2 HI1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR4P1 ROW_B4 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR4P2 ROW_B4 LO0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR4P3 ROW_B4 HI1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR5N1 ROW_B5 WLEN R5_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR5N2 R5_S1 LO1 R5_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR5N3 R5_S2 HI1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR5P1 ROW_B5 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR5P2 ROW_B5 LO1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR5P3 ROW_B5 HI1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR6N1 ROW_B6 WLEN R6_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR6N2 R6_S1 LO2 R6_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR6N3 R6_S2 HI1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR6P1 ROW_B6 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR6P2 ROW_B6 LO2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR6P3 ROW_B6 HI1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR7N1 ROW_B7 WLEN R7_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR7N2 R7_S1 LO3 R7_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR7N3 R7_S2 HI1 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR7P1 ROW_B7 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR7P2 ROW_B7 LO3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR7P3 ROW_B7 HI1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR8N1 ROW_B8 WLEN R8_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR8N2 R8_S1 LO0 R8_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR8N3 R8_S2 HI2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR8P1 ROW_B8 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR8P2 ROW_B8 LO0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR8P3 ROW_B8 HI2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR9N1 ROW_B9 WLEN R9_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR9N2 R9_S1 LO1 R9_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR9N3 R9_S2 HI2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR9P1 ROW_B9 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR9P2 ROW_B9 LO1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR9P3 ROW_B9 HI2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR10N1 ROW_B10 WLEN R10_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR10N2 R10_S1 LO2 R10_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR10N3 R10_S2 HI2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR10P1 ROW_B10 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR10P2 ROW_B10 LO2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR10P3 ROW_B10 HI2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR11N1 ROW_B11 WLEN R11_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR11N2 R11_S1 LO3 R11_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR11N3 R11_S2 HI2 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR11P1 ROW_B11 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR11P2 ROW_B11 LO3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR11P3 ROW_B11 HI2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR12N1 ROW_B12 WLEN R12_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR12N2 R12_S1 LO0 R12_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR12N3 R12_S2 HI3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR12P1 ROW_B12 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR12P2 ROW_B12 LO0 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR12P3 ROW_B12 HI3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR13N1 ROW_B13 WLEN R13_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR13N2 R13_S1 LO1 R13_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR13N3 R13_S2 HI3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR13P1 ROW_B13 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR13P2 ROW_B13 LO1 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR13P3 ROW_B13 HI3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR14N1 ROW_B14 WLEN R14_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR14N2 R14_S1 LO2 R14_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR14N3 R14_S2 HI3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR14P1 ROW_B14 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR14P2 ROW_B14 LO2 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR14P3 ROW_B14 HI3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR15N1 ROW_B15 WLEN R15_S1 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR15N2 R15_S1 LO3 R15_S2 VSS sg13_lv_nmos w=0.45u l=0.13u
XMR15N3 R15_S2 HI3 VSS VSS sg13_lv_nmos w=0.45u l=0.13u
XMR15P1 ROW_B15 WLEN VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR15P2 ROW_B15 LO3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u
XMR15P3 ROW_B15 HI3 VDD VDD sg13_lv_pmos w=0.30u l=0.13u

.ends row_decoder
