* ms_nand_s: sensing-ring enable NAND, the stage's stack, lengths and widths plus the enable.
*
* A is the ring's feedback input, B the enable (RUN). With B low, Y is held high and the ring
* idles with its output high (the counted edge is the rising one, architecture "Counted edge").
* Pull-down: the stage's two A nmos (2.0 um at 0.13 um) at the output and the enable nmos in
* series at the rail, twice as wide (4.0 um), so that it costs the loop little delay. Pull-up:
* the stage's two A pmos in series (0.6 um), and the enable pmos (0.6 um) across them.
.subckt ms_nand_s A B Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.38p pd=4.68u ps=2.38u
XMN2 n1 A n2 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.38p as=0.38p pd=2.38u ps=2.38u
XMN3 n2 B VSS VSS sg13_lv_nmos w=4.0u l=0.13u ad=0.76p as=1.36p pd=4.38u ps=8.68u
XMP1 Y A p1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XMP2 p1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
XMP3 Y B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* estimated wire load: about 5 um to the first stage
XCW1 Y VSS cparasitic c=0.5f
.ends ms_nand_s
