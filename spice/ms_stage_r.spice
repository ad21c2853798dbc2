* ms_stage_r: reference-ring delay stage, the same stacked inverter flavour with a longer nmos.
*
* Channel-length threshold engineering: the nmos at Ln = 0.5 um has a threshold 190 mV below the
* minimum-length one (262 against 452 mV at 27 C, tt; build/tables/vth_vs_length.csv), so this
* ring runs with more overdrive, mobility-limited, and its frequency falls with temperature
* while the sensing ring's rises: R = f1/f2 rises by about 0.16 %/C.
* Lp stays at 0.13 um: of the references tried (Ln = Lp from 0.3 to 2 um, stacked; long nmos with
* short pmos; doc/sizing.md) the long-nmos, short-pmos one gave the least worst trimmed error
* over the twelve process-supply points and the narrowest spread of R over corners (x2.4), so R
* stays within 2.6..6.4 everywhere.
* k = 2 as in the sensing stage (the same flavour); Wn = 1.0 um, Wp = 0.5 um (nmos-dominant, the
* sweep's round 3-4 ratio). 20 stages + NAND give 21 um^2 of nmos and 2.7 um^2 of pmos gate.
.subckt ms_stage_r A Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=1.0u l=0.5u ad=0.34p as=0.19p pd=2.68u ps=1.38u
XMN2 n1 A VSS VSS sg13_lv_nmos w=1.0u l=0.5u ad=0.19p as=0.34p pd=1.38u ps=2.68u
XMP1 Y A p1 VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.095p pd=1.68u ps=0.88u
XMP2 p1 A VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.095p as=0.17p pd=0.88u ps=1.68u
* estimated wire load: about 5 um to the next stage
XCW1 Y VSS cparasitic c=0.5f
.ends ms_stage_r
