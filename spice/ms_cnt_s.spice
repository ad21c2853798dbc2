*-------------------------------------------------------------------------------------------
* ms_cnt_s.spice  sensing ripple counter, bits 2 to 14
*-------------------------------------------------------------------------------------------
.subckt ms_cnt_s CKB CLR Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 VDD VSS

* stages clocked QB to CK, counting up
X2 CKB CLR Q2 qb2 VDD VSS ms_tffl
X3 qb2 CLR Q3 qb3 VDD VSS ms_tffl
X4 qb3 CLR Q4 qb4 VDD VSS ms_tffl
X5 qb4 CLR Q5 qb5 VDD VSS ms_tffl
X6 qb5 CLR Q6 qb6 VDD VSS ms_tffl
X7 qb6 CLR Q7 qb7 VDD VSS ms_tffl
X8 qb7 CLR Q8 qb8 VDD VSS ms_tffl
X9 qb8 CLR Q9 qb9 VDD VSS ms_tffl
X10 qb9 CLR Q10 qb10 VDD VSS ms_tffl
X11 qb10 CLR Q11 qb11 VDD VSS ms_tffl
X12 qb11 CLR Q12 qb12 VDD VSS ms_tffl
X13 qb12 CLR Q13 qb13 VDD VSS ms_tffl
X14 qb13 CLR Q14 VDD VSS ms_ovf ; sticky overflow, set when bit 13 carries out

* estimated wire loads, ~5 um between stages
XCW2 qb2 VSS cparasitic c=0.5f
XCW3 qb3 VSS cparasitic c=0.5f
XCW4 qb4 VSS cparasitic c=0.5f
XCW5 qb5 VSS cparasitic c=0.5f
XCW6 qb6 VSS cparasitic c=0.5f
XCW7 qb7 VSS cparasitic c=0.5f
XCW8 qb8 VSS cparasitic c=0.5f
XCW9 qb9 VSS cparasitic c=0.5f
XCW10 qb10 VSS cparasitic c=0.5f
XCW11 qb11 VSS cparasitic c=0.5f
XCW12 qb12 VSS cparasitic c=0.5f
XCW13 qb13 VSS cparasitic c=0.5f
.ends ms_cnt_s
