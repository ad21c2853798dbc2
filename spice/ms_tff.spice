*-------------------------------------------------------------------------------------------
* ms_tff.spice  fast toggle flip-flop, bits 0 and 1
*-------------------------------------------------------------------------------------------
.subckt ms_tff CK CLR Q QB VDD VSS
* Up to 250 MHz at ff_cold; leakage at ff_hot sets the rest. nmos 0.2/0.13 um (longer or
* narrower nmos leak more in this kit), pmos 0.3 um long (2.5x less leakage than 0.13 um for
* ~25 % less drive at ss_cold), 0.22 um wide alone and 0.15 um in stacks.

* clock buffer
XMN1 ckb CK VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u ; the only load on the ring
XMP1 ckb CK VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
XMN2 ckp ckb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP2 ckp ckb VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u

* TG1, master input
XMN3 Q ckb ma VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP3 Q ckp ma VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* master NOR(ma, CLR), CLR pull-down a 2-stack
XMP4 p4 CLR VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0418p as=0.0748p pd=0.6u ps=1.12u
XMP5 mb ma p4 VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0418p pd=1.12u ps=0.6u
XMN4 mb ma VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMN5 mb CLR n5 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN5B n5 CLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u

* CINV, master keeper
XMP6 p6 mb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMP7 ma ckb p6 VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XMN7 ma ckp n7 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN6 n7 mb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u

* TG2, slave input
XMN8 mb ckp sa VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP8 mb ckb sa VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u

* slave inverter
XMN9 sb sa VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP9 sb sa VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u

* CNOR, slave keeper and clear
XMP10 p10 CLR VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMP11 p11 sb p10 VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMP12 sa ckp p11 VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XMN12 sa ckb n12 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN10 n12 sb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMN11 n12 CLR n11 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN11B n11 CLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u

* Q = INV(sb)
XMN13 Q sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; toggle TG, shifter, AND tree, wire
XMP13 Q sb VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* QB = INV(sa), next stage's clock
XMN14 QB sa VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP14 QB sa VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
.ends ms_tff
