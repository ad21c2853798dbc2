*-------------------------------------------------------------------------------------------
* ms_ovf.spice  sticky overflow flip-flop, sets on a rising edge
*-------------------------------------------------------------------------------------------
.subckt ms_ovf CK CLR Q VDD VSS
* ms_tffl with its toggle input tied to VSS: the slave takes a 1 on every rising edge

* clock buffer
XMN1 ckb CK n1 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN1B n1 CK VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP1 ckb CK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN2 ckp ckb n2 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN2B n2 ckb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP2 ckp ckb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* TG1, master input from VSS
XMN3 VSS ckb t1 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN3B t1 ckb ma VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP3 VSS ckp ma VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* master NOR(ma, CLR)
XMP4 p4 CLR VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMP5 mb ma p4 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XMN4 mb ma n4 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN4B n4 ma VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMN5 mb CLR n5 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN5B n5 CLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u

* CINV, master keeper
XMP6 p6 mb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMP7 ma ckb p6 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XMN7 ma ckp n7 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN6 n7 mb n6 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN6B n6 mb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u

* TG2, slave input
XMN8 mb ckp t2 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN8B t2 ckp sa VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP8 mb ckb sa VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* slave inverter
XMN9 sb sa n9 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN9B n9 sa VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP9 sb sa VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* CNOR, slave keeper and clear
XMP10 p10 CLR VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMP11 p11 sb p10 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMP12 sa ckp p11 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XMN12 sa ckb n12 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN10 n12 sb n10 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN10B n10 sb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMN11 n12 CLR n11 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN11B n11 CLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u

* Q = INV(sb), one shifter input and wire
XMN13 Q sb n13 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN13B n13 sb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP13 Q sb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* estimated wire loads, ~0.1 fF/um inside the cell
XCW1 ckb VSS cparasitic c=0.4f
XCW2 ckp VSS cparasitic c=0.4f
XCW3 ma VSS cparasitic c=0.2f
XCW4 mb VSS cparasitic c=0.3f
XCW5 sa VSS cparasitic c=0.3f
XCW6 sb VSS cparasitic c=0.2f
* CLR 2-stack middles float below VSS while CLR is low; ngspice stalled less with these
XCW7 n5 VSS cparasitic c=0.1f
XCW8 n11 VSS cparasitic c=0.1f
.ends ms_ovf
