*-------------------------------------------------------------------------------------------
* ms_nand_s.spice  sensing-ring enable NAND, the stage's stack plus enable
*-------------------------------------------------------------------------------------------
.subckt ms_nand_s A B Y VDD VSS
* A is the ring's feedback input, B the enable (RUN). B low holds Y high, so the ring idles
* with its output high and the counted edge is the rising one.

* pull-down: the stage's four A nmos at the output, the enable nmos at the rail
XMN1 Y A n1 VSS sg13_lv_nmos w=5.0u l=0.13u ad=1.7p as=0.95p pd=10.68u ps=5.38u
XMN2 n1 A n2 VSS sg13_lv_nmos w=5.0u l=0.13u ad=0.95p as=0.95p pd=5.38u ps=5.38u
XMN3 n2 A n3 VSS sg13_lv_nmos w=5.0u l=0.13u ad=0.95p as=0.95p pd=5.38u ps=5.38u
XMN4 n3 A n4 VSS sg13_lv_nmos w=5.0u l=0.13u ad=0.95p as=0.95p pd=5.38u ps=5.38u
XMN5 n4 B VSS VSS sg13_lv_nmos w=10.0u l=0.13u ad=1.9p as=3.4p pd=10.38u ps=20.68u ; twice the stage's, little loop delay

* pull-up: the stage's four A pmos in series, the enable pmos across them
XMP1 Y A p1 VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.285p pd=3.68u ps=1.88u
XMP2 p1 A p2 VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.285p as=0.285p pd=1.88u ps=1.88u
XMP3 p2 A p3 VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.285p as=0.285p pd=1.88u ps=1.88u
XMP4 p3 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.285p as=0.51p pd=1.88u ps=3.68u
XMP5 Y B VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
.ends ms_nand_s
