*-------------------------------------------------------------------------------------------
* ms_lsh.spice  Wilson-mirror up-shifter, VDD to VHOST
*-------------------------------------------------------------------------------------------
.subckt ms_lsh IN OUT VDD VHOST VSS

* own complement on VDD (16 copies leak on the sensor rail)
XMN0 inb IN n0 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN00 n0 IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP0 inb IN VDD VDD sg13_lv_pmos w=0.2u l=0.5u ad=0.068p as=0.068p pd=1.08u ps=1.08u ; drives MN1's gate only

* input pull-downs, gates at VDD levels
XMN1 a inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; 0.7 V drive against the mirror
XMN2 x IN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; worst contention at sf_cold

* Wilson mirror on VHOST
XMP2 b b VHOST VHOST sg13_lv_pmos w=2u l=0.2u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; wide diode keeps b high, halves x's rise at ss_cold
XMP1 a b VHOST VHOST sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; copies 0.3x, enough to turn MP3 off
XMP3 x a b VHOST sg13_lv_pmos w=0.6u l=0.2u ad=0.204p as=0.204p pd=1.88u ps=1.88u ; 0.13 um was slower here

* weak keepers, fought only at the start of an edge
XMP4 x OUT VHOST VHOST sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; x to the rail while OUT is low
XMP5 a x VHOST VHOST sg13_lv_pmos w=0.15u l=1u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; MP3 hard off while x is low

* output inverter on VHOST, one host flip-flop D pin and wire
XMN6 OUT x VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XMP6 OUT x VHOST VHOST sg13_lv_pmos w=0.45u l=0.13u ad=0.153p as=0.153p pd=1.58u ps=1.58u

* estimated wire loads
XCW1 inb VSS cparasitic c=0.2f
XCW2 a VSS cparasitic c=0.3f
XCW3 b VSS cparasitic c=0.3f
XCW4 x VSS cparasitic c=0.3f
.ends ms_lsh
