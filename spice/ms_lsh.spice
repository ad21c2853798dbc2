* ms_lsh: up-shifter from the sensor rail VDD (0.7-0.9 V) to the host rail VHOST (1.08-1.32 V),
* non-inverting (OUT = IN at VHOST levels), with a Wilson current mirror as its pull-up.
*
*   INB = INV_VDD(IN)                 the shifter's own complement (the only VDD-rail devices)
*   MN1 (gate INB) sinks the mirror's input current from node a
*   Wilson pmos mirror: MP2 diode (VHOST -> b), MP1 (VHOST -> a, gate b), MP3 (b -> x, gate a)
*   MN2 (gate IN) pulls x down;  OUT = INV_VHOST(x)
*
* IN low: INB high, MN1 pulls a low, MP3 conducts and the mirror charges x; once x is high the
* mirror's current stops, b floats up to VHOST, MP1 is off and a sits at 0 with no current.
* IN high: MN2 pulls x low against a current limited by the diode MP2 (not a fully-on pmos), and
* that current, mirrored by MP1, raises a and turns MP3 off: the contention ends by itself and no
* static current remains. So the worst case is the start of the falling edge of x at sf_cold
* (0.7 V on a slow nmos gate against fast pmos at 1.32 V); MN2 is sized for it (benches/blocks/lsh.sp).
*
* Sizes: MN1/MN2 0.6 um at minimum length (a 0.7 V gate drive; nmos at 0.13 um leak least in
* this kit and they leak on VHOST only). The mirror pmos are 0.3 um at L = 0.3 um: weak against
* MN2 and with a higher output resistance for a sharper mirror. The VDD inverter is minimum with
* pmos at L = 0.5 um: it only drives MN1's gate, and its leakage is on the sensor rail (16 copies).
* The VHOST output inverter is kit-like (0.42/0.64 um) for one kit flip-flop D pin plus wire.
*
.subckt ms_lsh IN OUT VDD VHOST VSS
* VDD-rail complement: minimum nmos, long pmos (sensor-rail leakage, 16 copies)
XMN0 inb IN n0 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN00 n0 IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP0 inb IN VDD VDD sg13_lv_pmos w=0.2u l=0.5u ad=0.068p as=0.068p pd=1.08u ps=1.08u
* input pull-downs, gates at VDD levels
XMN1 a inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMN2 x IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* Wilson mirror on VHOST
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
