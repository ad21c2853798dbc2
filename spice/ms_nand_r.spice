* ms_nand_r: reference-ring enable NAND, the stage's stack, lengths and widths plus the enable.
*
* A is the ring's feedback input, B the enable (RUN); B low holds Y high. Pull-down: the stage's
* two A nmos (1.0 um at Ln = 0.5 um) at the output, the enable nmos in series at the rail, twice as
* wide (2.0 um at 0.5 um). Pull-up: the stage's two A pmos in series (0.5 um at 0.13 um), the
* enable pmos (0.5 um) across them.
.subckt ms_nand_r A B Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=1.0u l=0.5u ad=0.34p as=0.19p pd=2.68u ps=1.38u
XMN2 n1 A n2 VSS sg13_lv_nmos w=1.0u l=0.5u ad=0.19p as=0.19p pd=1.38u ps=1.38u
XMN3 n2 B VSS VSS sg13_lv_nmos w=2.0u l=0.5u ad=0.38p as=0.68p pd=2.38u ps=4.68u
XMP1 Y A p1 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.095p pd=1.68u ps=0.88u
XMP2 p1 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.095p as=0.17p pd=0.88u ps=1.68u
XMP3 Y B VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
* estimated wire load: about 5 um to the first stage
XCW1 Y VSS cparasitic c=0.5f
.ends ms_nand_r
