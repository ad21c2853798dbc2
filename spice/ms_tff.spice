* ms_tff: static transmission-gate master-slave toggle flip-flop, fast version (each ring's
* bits 0 and 1, instantiated in ms_osc).
*
* Q toggles on the RISING edge of CK; CLR high clears it asynchronously (Q = 0, QB = 1) and
* holds it in either clock level. The next ripple stage is clocked from QB.
*
*   CK -> I1 -> ckb -> I2 -> ckp       one small inverter is the only load on the ring
*   master (transparent while CK low):  Q --TG1--> ma --NOR(ma,CLR)--> mb,  mb --CINV--> ma
*   slave  (transparent while CK high): mb --TG2--> sa --INV--> sb,  sb --CNOR(sb,CLR)--> sa
*   outputs: Q = INV(sb) (also the toggle input), QB = INV(sa) (one gate after the slave TG,
*            so the ripple path is CK -> I1 -> I2 -> TG2 -> QB)
*
* Every keeper is clocked (off while its latch is transparent), so no write fights a keeper at
* any corner, and a disabled keeper always sees its own complement on its output, so it does
* not leak. The clear forces mb = 0 by a forward NOR (works in both clock levels) and sa = 0 by
* the clocked slave NOR (the slave is then either holding, NOR active, or transparent to the
* already-cleared master). Nothing contends.
*
* Sizes (speed need: <= 250 MHz at ff_cold, 10-30 MHz at ss_cold; benches/blocks/tff.sp checks
* the toggle rate against twice that). Leakage sets the rest, measured at ff_hot:
* - nmos 0.2/0.13 um: in this kit nmos leakage RISES with L (halo implant; 0.2/0.5 um leaks
*   ten times 0.2/0.13 um at ff_hot) and 0.2 um wide leaks less than 0.15 um (narrow-width
*   effect), and drives more.
* - pmos at L = 0.3 um: leaks 2.5x less than 0.13 um and drives only ~25 % less at ss_cold.
*   0.22 um where a pmos pulls a node up alone, 0.15 um in stacks.
* - the CLR pull-downs are 2-stacks (off whenever not clearing; speed does not matter there).
* - Q (toggle TG, level-shifter input, AND-tree input, wire) is 0.3/0.3 um.
*
.subckt ms_tff CK CLR Q QB VDD VSS
* clock buffer: small inverters; I1 is the only load on the ring output
XMN1 ckb CK VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP1 ckb CK VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
XMN2 ckp ckb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP2 ckp ckb VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
* TG1, master input (on while CK low): small pair, drives only ma
XMN3 Q ckb ma VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP3 Q ckp ma VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* master NOR(ma, CLR) -> mb: series pmos (CLR device at the rail), CLR nmos as a 2-stack
XMP4 p4 CLR VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0418p as=0.0748p pd=0.6u ps=1.12u
XMP5 mb ma p4 VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0418p pd=1.12u ps=0.6u
XMN4 mb ma VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMN5 mb CLR n5 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN5B n5 CLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
* CINV, master keeper (on while CK high): clock devices at the output
XMP6 p6 mb VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMP7 ma ckb p6 VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XMN7 ma ckp n7 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN6 n7 mb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
* TG2, slave input (on while CK high)
XMN8 mb ckp sa VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP8 mb ckb sa VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* slave forward inverter sa -> sb
XMN9 sb sa VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP9 sb sa VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
* CNOR, slave keeper and clear (on while CK low): NOR(sb, CLR) gated by the clock
XMP10 p10 CLR VDD VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.0285p as=0.051p pd=0.53u ps=0.98u
XMP11 p11 sb p10 VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.0285p as=0.0285p pd=0.53u ps=0.53u
XMP12 sa ckp p11 VDD sg13_lv_pmos w=0.15u l=0.3u ad=0.051p as=0.0285p pd=0.98u ps=0.53u
XMN12 sa ckb n12 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN10 n12 sb VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMN11 n12 CLR n11 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.038p pd=0.58u ps=0.58u
XMN11B n11 CLR VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
* output Q = INV(sb): toggle TG + shifter + AND-tree input + wire
XMN13 Q sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMP13 Q sb VDD VDD sg13_lv_pmos w=0.3u l=0.3u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output QB = INV(sa): next stage's clock input and wire
XMN14 QB sa VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.068p pd=1.08u ps=1.08u
XMP14 QB sa VDD VDD sg13_lv_pmos w=0.22u l=0.3u ad=0.0748p as=0.0748p pd=1.12u ps=1.12u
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
.ends ms_tff
