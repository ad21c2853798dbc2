* ms_lsh: up-shifter from the sensor rail VDD (0.7-0.9 V) to the host rail VHOST (1.08-1.32 V),
* non-inverting (OUT = IN at VHOST levels), with a Wilson current mirror as its pull-up.
*
*   INB = INV_VDD(IN)                 the shifter's own complement (the only VDD-rail devices)
*   MN1 (gate INB) sinks the mirror's input current from node a
*   Wilson pmos mirror: MP2 diode (VHOST -> b), MP1 (VHOST -> a, gate b), MP3 (b -> x, gate a)
*   MN2 (gate IN) pulls x down;  OUT = INV_VHOST(x)
*   weak keepers: MP4 (VHOST -> x, gate OUT), MP5 (VHOST -> a, gate x)
*
* IN low: INB high, MN1 pulls a low, MP3 conducts and the mirror charges x through the diode;
* when OUT falls, MP4 takes x the rest of the way to VHOST, MP3 (a = 0) then holds b at VHOST,
* MP1 is off and no current flows.
* IN high: MN2 pulls x low against a current limited by the diode MP2 (not a fully-on pmos) and
* by the weak MP4; the mirror copies that current through MP1 into a, which turns MP3 off, and
* MP5 (x low) takes a to VHOST: the contention ends by itself and no static current remains.
* Without MP4 and MP5, x and a stop a threshold short of the rail (b sinks to VHOST - |Vtp| while
* the mirror conducts) and the output inverter and MP3 draw tens of nA that decay for
* microseconds (measured; see doc/blocks-digital.md).
* Worst contention: the start of x falling at sf_cold (0.7 V on a slow nmos gate against fast
* pmos at 1.32 V). Worst speed: x rising at ss_cold, where VHOST = 1.08 V barely covers two
* slow pmos thresholds in the diode + MP3 path.
*
* Sizes:
* - MN1/MN2 0.6/0.13 um: a 0.7 V gate drive against the mirror; they leak on VHOST only.
* - MP2 (diode) 2/0.2 um, MP1 and MP3 0.6/0.2 um: the wide diode keeps b high (a small Vsg for
*   the current), which about halved x's rise at ss_cold (21 -> 11.6 ns in a dev run) at no cost at sf_cold; MP1
*   mirrors 0.3x, enough to turn MP3 off. Shorter (0.13 um) mirror pmos were slower here.
* - keepers MP4, MP5 0.15/1 um: weak, fought only at the start of an edge.
* - VDD complement: nmos 2-stack 0.2/0.13 um, pmos 0.2/0.5 um: it only drives MN1's gate, and its
*   leakage is on the sensor rail (16 copies). IN's load: 0.6 + 0.2 + 0.2 um of nmos gate and
*   0.2/0.5 um of pmos gate, ~2 fF.
* - VHOST output inverter 0.6/0.45 um: one kit flip-flop D pin (~3 fF) plus wire.
*
.subckt ms_lsh IN OUT VDD VHOST VSS
* VDD-rail complement: nmos 2-stack, long pmos (sensor-rail leakage, 16 copies)
XMN0 inb IN n0 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN00 n0 IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP0 inb IN VDD VDD sg13_lv_pmos w=0.2u l=0.5u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* input pull-downs, gates at VDD levels
XMN1 a inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN2 x IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Wilson mirror on VHOST: wide diode, 0.2 um long pmos
XMP2 b b VHOST VHOST sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMP1 a b VHOST VHOST sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP3 x a b VHOST sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* weak keepers (full rails, no static current): MP4 pulls x to VHOST while OUT is low, MP5
* pulls a to VHOST while x is low (turns MP3 hard off); each is fought only at the start of an edge
XMP4 x OUT VHOST VHOST sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMP5 a x VHOST VHOST sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u
* VHOST output inverter
XMN6 OUT x VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP6 OUT x VHOST VHOST sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u
* estimated wire loads
XCW1 inb VSS cparasitic c=0.2f
XCW2 a VSS cparasitic c=0.3f
XCW3 b VSS cparasitic c=0.3f
XCW4 x VSS cparasitic c=0.3f
.ends ms_lsh
