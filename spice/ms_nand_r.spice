*-------------------------------------------------------------------------------------------
* ms_nand_r.spice  reference-ring enable NAND, the stage's stack plus enable
*-------------------------------------------------------------------------------------------
.subckt ms_nand_r A B Y VDD VSS
* A is the ring's feedback input, B the enable (RUN); B low holds Y high.

* pull-down: the stage's four A nmos at the output, the enable nmos at the rail
XMN1 Y A n1 VSS sg13_lv_nmos w=2.5u l=0.5u ad=0.85p as=0.475p pd=5.68u ps=2.88u
XMN2 n1 A n2 VSS sg13_lv_nmos w=2.5u l=0.5u ad=0.475p as=0.475p pd=2.88u ps=2.88u
XMN3 n2 A n3 VSS sg13_lv_nmos w=2.5u l=0.5u ad=0.475p as=0.475p pd=2.88u ps=2.88u
XMN4 n3 A n4 VSS sg13_lv_nmos w=2.5u l=0.5u ad=0.475p as=0.475p pd=2.88u ps=2.88u
XMN5 n4 B VSS VSS sg13_lv_nmos w=5.0u l=0.5u ad=0.95p as=1.7p pd=5.38u ps=10.68u ; twice the stage's, little loop delay

* pull-up: the stage's four A pmos in series, the enable pmos across them
XMP1 Y A p1 VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.425p as=0.2375p pd=3.18u ps=1.63u
XMP2 p1 A p2 VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.2375p as=0.2375p pd=1.63u ps=1.63u
XMP3 p2 A p3 VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.2375p as=0.2375p pd=1.63u ps=1.63u
XMP4 p3 A VDD VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.2375p as=0.425p pd=1.63u ps=3.18u
XMP5 Y B VDD VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.425p as=0.425p pd=3.18u ps=3.18u
.ends ms_nand_r
