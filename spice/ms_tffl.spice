* ms_tffl: static transmission-gate master-slave toggle flip-flop, low-leakage version for the
* ripple counter stages above bit 1 (ms_cnt_s bits 2..13, ms_cnt_r bits 2..9). Same ports,
* function and topology as ms_tff (see there):
*
*   CK -> I1 -> ckb -> I2 -> ckp
*   master (transparent while CK low):  Q --TG1--> ma --NOR(ma,CLR)--> mb,  mb --CINV--> ma
*   slave  (transparent while CK high): mb --TG2--> sa --INV--> sb,  sb --CNOR(sb,CLR)--> sa
*   Q = INV(sb) (toggle input), QB = INV(sa) (next stage's clock)
*
* These stages run at a quarter of the ring rate or less (<= 63 MHz at ff_cold, <= 7.5 MHz at
* ss_cold), so they trade speed for leakage, which the disabled-current row (1 uA at ff_hot for
* the whole sensor rail, ~20 of these stages) makes binding:
* - every nmos that can stand alone, off, across the full rail in some stored state (inverters,
*   NOR inputs, TG nmos, the keepers' data devices, the CNOR's inputs) is a 2-stack of
*   0.2/0.13 um: about 3x less leakage than one device. Longer nmos would leak MORE in this kit
*   (halo implant), 0.2 um wide leaks less than 0.15 um.
* - the clocked keepers' clock nmos stay single: a disabled keeper always sees its own
*   complement on its output, so no voltage stands across that device.
* - every pmos is 0.15/0.5 um: about 4.5x less leakage than 0.15/0.13 um; it still drives about
*   half as much at ss_cold.
*
.subckt ms_tffl CK CLR Q QB VDD VSS
* clock buffer I1, I2
XMN1 ckb CK n1 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN1B n1 CK VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP1 ckb CK VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN2 ckp ckb n2 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN2B n2 ckb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP2 ckp ckb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* TG1, master input (on while CK low): nmos 2-stack
XMN3 Q ckb t1 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN3B t1 ckb ma VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP3 Q ckp ma VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* master NOR(ma, CLR) -> mb
XMP4 p4 CLR VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMP5 mb ma p4 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XMN4 mb ma n4 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN4B n4 ma VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMN5 mb CLR n5 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN5B n5 CLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
* CINV, master keeper (on while CK high): clock devices at the output, data nmos 2-stack
XMP6 p6 mb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMP7 ma ckb p6 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XMN7 ma ckp n7 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN6 n7 mb n6 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN6B n6 mb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
* TG2, slave input (on while CK high): nmos 2-stack
XMN8 mb ckp t2 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN8B t2 ckp sa VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP8 mb ckb sa VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slave forward inverter sa -> sb
XMN9 sb sa n9 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN9B n9 sa VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP9 sb sa VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* CNOR, slave keeper and clear (on while CK low): inputs as 2-stacks
XMP10 p10 CLR VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMP11 p11 sb p10 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMP12 sa ckp p11 VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XMN12 sa ckb n12 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN10 n12 sb n10 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN10B n10 sb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMN11 n12 CLR n11 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN11B n11 CLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
* output Q = INV(sb): toggle TG + shifter + AND-tree input + wire
XMN13 Q sb n13 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN13B n13 sb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP13 Q sb VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* output QB = INV(sa): next stage's clock input and wire
XMN14 QB sa n14 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN14B n14 sa VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP14 QB sa VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* estimated wire loads (cell-internal, ~0.1 fF/um)
XCW1 ckb VSS cparasitic c=0.4f
XCW2 ckp VSS cparasitic c=0.4f
XCW3 ma VSS cparasitic c=0.2f
XCW4 mb VSS cparasitic c=0.3f
XCW5 sa VSS cparasitic c=0.3f
XCW6 sb VSS cparasitic c=0.2f
* the CLR 2-stacks' middle nodes: they float while CLR is low and charge injection takes them
* below VSS; local wire (with it ngspice stalled less often in long counter runs)
XCW7 n5 VSS cparasitic c=0.1f
XCW8 n11 VSS cparasitic c=0.1f
.ends ms_tffl
