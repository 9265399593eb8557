* Stand-in core and array with known line capacitances, set by parameters

.subckt core BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1
+ BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3
+ WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 PCH_B WDE SAE D0 D1 D2 D3 D4 D5 D6 D7 D8
+ D9 D10 D11 D12 D13 D14 D15 DB0 DB1 DB2 DB3 DB4 DB5 DB6 DB7 DB8 DB9 DB10 DB11 DB12 DB13 DB14
+ DB15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS
Cbl0 BL0 VSS {core_bl0}
Cblb0 BLB0 VSS {core_blb0}
Cbl1 BL1 VSS {core_bl1}
Cblb1 BLB1 VSS {core_blb1}
Cpair BL0 BLB0 {pair}
.ends core

.subckt array BL0 BL1 BL2 BL3 BL4 BL5 BL6 BL7 BL8 BL9 BL10 BL11 BL12 BL13 BL14 BL15 BLB0 BLB1
+ BLB2 BLB3 BLB4 BLB5 BLB6 BLB7 BLB8 BLB9 BLB10 BLB11 BLB12 BLB13 BLB14 BLB15 WL0 WL1 WL2 WL3
+ WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VDD VSS
Cbl0 BL0 VSS {array_bl0}
Cblb0 BLB0 VSS {array_blb0}
Cbl1 BL1 VSS {array_bl1}
Cblb1 BLB1 VSS {array_blb1}
Cpair BL0 BLB0 {pair}
.ends array
