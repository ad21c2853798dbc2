*-------------------------------------------------------------------------------------------
* ms_lsd.spice  host-to-sensor input buffer, two VDD inverters
*-------------------------------------------------------------------------------------------
.subckt ms_lsd IN OUT VDD VSS

* input inverter, gates at host levels; a high IN only turns the pmos off harder
XMN1 inb IN n1 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN1B n1 IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP1 inb IN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* output inverter: CLR fans out to 27 clears and ~500 um of wire, ~50 fF at 0.1 fF/um; 10-20 ns edges
* at ss_cold suffice, so leakage at ff_hot sets the sizes
XMN2 OUT inb n2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XMN2B n2 inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
XMP2 OUT inb VDD VDD sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* estimated wire load
XCW1 inb VSS cparasitic c=0.3f
.ends ms_lsd
