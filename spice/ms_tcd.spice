*-------------------------------------------------------------------------------------------
* ms_tcd.spice  terminal-count detector, EOC latch and RUN gate
*-------------------------------------------------------------------------------------------
.subckt ms_tcd ROUT QR0 QR1 QR2 QR3 QR4 QR5 QR6 QR7 QR8 QR9 MODE GO CLR EOC RUN VDD VSS

*---- AND tree ------------------------------------------------------------------------------
* Sized for leakage at ff_hot: pmos 0.5 um long, since the tree has a whole reference period to
* settle and a slow tree only helps the latch's hold; nmos 0.2/0.13 um (longer nmos leak more).
* n1 = NAND3(QR0,QR1,QR2)
XMP20 n1 QR0 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP21 n1 QR1 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP22 n1 QR2 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN20 n1 QR0 a20 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN21 a20 QR1 a21 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN22 a21 QR2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
* n2 = NAND3(QR3,QR4,QR5)
XMP23 n2 QR3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP24 n2 QR4 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP25 n2 QR5 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN23 n2 QR3 a23 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN24 a23 QR4 a24 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN25 a24 QR5 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
* n3 = NAND4(QR6,QR7,QR8,QR9)
XMP26 n3 QR6 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP27 n3 QR7 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP28 n3 QR8 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP29 n3 QR9 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN26 n3 QR6 a26 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN27 a26 QR7 a27 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN28 a27 QR8 a28 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN29 a28 QR9 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
* t3 = NAND2(MODE, n3)
XMP30 t3 MODE VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP31 t3 n3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN30 t3 MODE a30 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN31 a30 n3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
* m3 = INV(t3), nmos 2-stack since t3 idles high in 64 mode
XMP32 m3 t3 VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMN32 m3 t3 a32 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN33 a32 t3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
* ARM = NOR3(n1, n2, m3), series pmos 0.3 um for the stack of three
XMP34 a34 m3 VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.057p as=0.102p pd=0.68u ps=1.28u
XMP35 a35 n2 a34 VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.057p as=0.057p pd=0.68u ps=0.68u
XMP36 arm n1 a35 VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.057p pd=1.28u ps=0.68u
XMN34 arm m3 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMN35 arm n2 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMN36 arm n1 VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* D' = NOR2(ARM, EOC), set-only feedback
XMP37 a37 EOC VDD VDD sg13_lv_pmos w=0.22u l=0.5u ad=0.0418p as=0.0748p pd=0.6u ps=1.12u
XMP38 dp arm a37 VDD sg13_lv_pmos w=0.22u l=0.5u ad=0.0748p as=0.0418p pd=1.12u ps=0.6u
XMN37 dp EOC VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMN38 dp arm VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u

*---- EOC flip-flop, clocked by ROUT --------------------------------------------------------
* I1
XMN1 ckb ROUT VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u ; stop path: ckb falling opens TG2's pmos
XMP1 ckb ROUT VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u ; ROUT idles high, this one stands off
* I2
XMN2 ckp ckb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP2 ckp ckb VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
* TG1, master input
XMN3 dp ckb ma VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP3 dp ckp ma VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* master NOR(ma, CLR)
XMP4 p4 CLR VDD VDD sg13_lv_pmos w=0.3u l=0.2u ad=0.057p as=0.102p pd=0.68u ps=1.28u ; charges sa and RUN's gate through TG2
XMP5 mb ma p4 VDD sg13_lv_pmos w=0.3u l=0.2u ad=0.102p as=0.057p pd=1.28u ps=0.68u ; 0.2 um leaks half of 0.13 um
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
XMP8 mb ckb sa VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; stop path: passes the set on ckb falling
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
* EOC = INV(sb), one shifter input, D' and wire
XMN13 EOC sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP13 EOC sb VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u

*---- RUN gate, NOR2(sa, GOB) -------------------------------------------------------------
XMN40 gob GO n40 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN40B n40 GO VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP40 gob GO VDD VDD sg13_lv_pmos w=0.15u l=0.5u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP41 p41 gob VDD VDD sg13_lv_pmos w=0.6u l=0.5u ad=0.114p as=0.204p pd=0.98u ps=1.88u ; stands off while GO is low
XMP42 runi sa p41 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u ; RUN rising is not timed
XMN41 runi sa VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; stop path: the gate after the latch, before the delay stages
XMN42 runi gob VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

*---- stop delay into both ring enables (~40 fF) ------------------------------------------
* Six sensing-ring stages hold RUN's fall back so that, with the latch and gate before them,
* the count's error band sits near its centre at four corners: the stopped ring counts its edge
* in flight only when RUN falls 0.16 to 0.22 periods after the last edge, and four stages left
* the band about 0.2 code lower at every corner. The stages track f1 because they are the ring's own. RUN's rise is
* delayed alike, for both rings.
XD1 runi rd1 VDD VSS ms_stage_s
XD2 rd1 rd2 VDD VSS ms_stage_s
XD3 rd2 rd3 VDD VSS ms_stage_s
XD4 rd3 rd4 VDD VSS ms_stage_s
XD5 rd4 rd5 VDD VSS ms_stage_s
XD6 rd5 RUN VDD VSS ms_stage_s

*---- estimated wire loads, ~0.1 fF/um over the reference counter ---------------------------
XCW1 n1 VSS cparasitic c=0.5f
XCW2 n2 VSS cparasitic c=0.5f
XCW3 n3 VSS cparasitic c=0.5f
XCW4 m3 VSS cparasitic c=0.3f
XCW5 arm VSS cparasitic c=0.3f
XCW6 dp VSS cparasitic c=0.2f
XCW7 ckb VSS cparasitic c=0.4f
XCW8 ckp VSS cparasitic c=0.4f
XCW9 ma VSS cparasitic c=0.2f
XCW10 mb VSS cparasitic c=0.3f
XCW11 sa VSS cparasitic c=0.3f
XCW12 sb VSS cparasitic c=0.2f
XCW13 gob VSS cparasitic c=0.3f
* chain nodes: the drawn sensing ring's nodes carry about 3.4 fF of wiring
XCW16 runi VSS cparasitic c=1f
XCW17 rd1 VSS cparasitic c=3.4f
XCW18 rd2 VSS cparasitic c=3.4f
XCW19 rd3 VSS cparasitic c=3.4f
XCW20 rd4 VSS cparasitic c=3.4f
XCW21 rd5 VSS cparasitic c=3.4f
* CLR 2-stack middles float below VSS while CLR is low; ngspice stalled less with these
XCW14 n5 VSS cparasitic c=0.1f
XCW15 n11 VSS cparasitic c=0.1f
.ends ms_tcd
