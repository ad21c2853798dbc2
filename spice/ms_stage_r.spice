*-------------------------------------------------------------------------------------------
* ms_stage_r.spice  reference-ring stage, the same stack with a longer nmos
*-------------------------------------------------------------------------------------------
.subckt ms_stage_r A Y VDD VSS
* Ln = 0.5 um: a threshold 190 mV below the minimum-length one (262 against 452 mV at 27 C,
* tt; make tables), so this ring runs with more overdrive, mobility-limited, and slows with
* temperature while the sensing ring speeds up. Lp = 0.13 um: of the references swept, the
* long-nmos, short-pmos one gave the least worst trimmed error and the narrowest R spread.
* Stack k = 4 as in the sensing stage (the same flavour); widths 2.5x those of k = 2 at
* Wn:Wp = 1:0.5. The pmos carries nearly all of this ring's mismatch (Design description, section 1.3).

* pull-down
XMN1 Y A n1 VSS sg13_lv_nmos w=2.5u l=0.5u ad=0.85p as=0.475p pd=5.68u ps=2.88u ; sensitivity flat in temperature
XMN2 n1 A n2 VSS sg13_lv_nmos w=2.5u l=0.5u ad=0.475p as=0.475p pd=2.88u ps=2.88u
XMN3 n2 A n3 VSS sg13_lv_nmos w=2.5u l=0.5u ad=0.475p as=0.475p pd=2.88u ps=2.88u
XMN4 n3 A VSS VSS sg13_lv_nmos w=2.5u l=0.5u ad=0.475p as=0.85p pd=2.88u ps=5.68u

* pull-up
XMP1 Y A p1 VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.425p as=0.2375p pd=3.18u ps=1.63u ; 1.25 um: sigma(Vth) 5.5 mV
XMP2 p1 A p2 VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.2375p as=0.2375p pd=1.63u ps=1.63u
XMP3 p2 A p3 VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.2375p as=0.2375p pd=1.63u ps=1.63u
XMP4 p3 A VDD VDD sg13_lv_pmos w=1.25u l=0.13u ad=0.2375p as=0.425p pd=1.63u ps=3.18u
.ends ms_stage_r
