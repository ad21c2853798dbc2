* ms_stage_s: sensing-ring delay stage, an inverter of k = 2 series minimum-length devices per side.
*
* Channel-length threshold engineering: at L = 0.13 um the sg13_lv threshold is at its highest
* (nmos 452 mV, pmos 449 mV at 27 C, tt; `make tables`, build/tables/vth_vs_length.csv), so at
* 0.7-0.9 V this ring runs near threshold and its frequency rises with temperature.
* Stack k = 2: the sizing sweep (doc/sizing.md) gave 11.8 C worst trimmed error over the twelve
* process-supply points against 11.0 C for k = 1 with the same reference (R12: the stack costs
* little here), while each stage is 3.4x slower, so the ring needs 3x fewer stages and the
* whole-circuit transient 3x fewer time steps (R11).
* Wn = 2.0 um, Wp = 0.6 um: nmos-dominant (Wp = 0.3 Wn), the sweep's best ratio (rounds 2-3: the
* nmos short-channel threshold coefficient, -0.68 mV/K, is the smaller one and the ring's slope
* moves less with supply). Gate area: 6 stages + NAND give 3.6 um^2 of nmos and 1.1 um^2 of
* pmos, for 1 sigma of the trimmed error near 0.6 C at the measured S_1 (doc/sizing.md).
.subckt ms_stage_s A Y VDD VSS
XMN1 Y A n1 VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.68p as=0.38p pd=4.68u ps=2.38u
XMN2 n1 A VSS VSS sg13_lv_nmos w=2.0u l=0.13u ad=0.38p as=0.68p pd=2.38u ps=4.68u
XMP1 Y A p1 VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XMP2 p1 A VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
* estimated wire load: about 5 um of Metal1/Metal2 to the next stage at ~0.1 fF/um
XCW1 Y VSS cparasitic c=0.5f
.ends ms_stage_s
