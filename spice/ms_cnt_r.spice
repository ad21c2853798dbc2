*-------------------------------------------------------------------------------------------
* ms_cnt_r.spice  reference ripple counter, bits 2 to 9
*-------------------------------------------------------------------------------------------
.subckt ms_cnt_r CKB CLR Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 VDD VSS

* stages clocked QB to CK, counting up
X2 CKB CLR Q2 qb2 VDD VSS ms_tffl
X3 qb2 CLR Q3 qb3 VDD VSS ms_tffl
X4 qb3 CLR Q4 qb4 VDD VSS ms_tffl
X5 qb4 CLR Q5 qb5 VDD VSS ms_tffl
X6 qb5 CLR Q6 qb6 VDD VSS ms_tffl
X7 qb6 CLR Q7 qb7 VDD VSS ms_tffl
X8 qb7 CLR Q8 qb8 VDD VSS ms_tffl
X9 qb8 CLR Q9 qb9 VDD VSS ms_tffl

* estimated wire loads, ~5 um between stages
XCW2 qb2 VSS cparasitic c=0.5f
XCW3 qb3 VSS cparasitic c=0.5f
XCW4 qb4 VSS cparasitic c=0.5f
XCW5 qb5 VSS cparasitic c=0.5f
XCW6 qb6 VSS cparasitic c=0.5f
XCW7 qb7 VSS cparasitic c=0.5f
XCW8 qb8 VSS cparasitic c=0.5f
XCW9 qb9 VSS cparasitic c=0.5f
.ends ms_cnt_r
