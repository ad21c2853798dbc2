*-------------------------------------------------------------------------------------------
* ms_stage_s.spice  sensing-ring stage, four stacked minimum-length devices a side
*-------------------------------------------------------------------------------------------
.subckt ms_stage_s A Y VDD VSS
* L = 0.13 um on both sides: the kit's highest threshold (nmos 452 mV, pmos 449 mV at 27 C,
* tt; make tables), so the ring runs near threshold and speeds up with temperature.
* Stack k = 4: the mismatch study (Design description, section 1.3) found the pmos threshold and
* length draws dominant, and the length draw's sigma is fixed, so only more devices lower it.
* Four in series double the devices of k = 2 and halve the frequency at the same stage count,
* which lets each device be 2.5x wider for 1.25x the power.
* Wn:Wp = 1:0.3 as the sizing sweep chose (nmos-dominant, the least worst trimmed error).

* pull-down
XMN1 Y A n1 VSS sg13_lv_nmos w=5.0u l=0.13u ad=1.7p as=0.95p pd=10.68u ps=5.38u ; 5.0 um: sigma(Vth) 4.8 mV
XMN2 n1 A n2 VSS sg13_lv_nmos w=5.0u l=0.13u ad=0.95p as=0.95p pd=5.38u ps=5.38u
XMN3 n2 A n3 VSS sg13_lv_nmos w=5.0u l=0.13u ad=0.95p as=0.95p pd=5.38u ps=5.38u
XMN4 n3 A VSS VSS sg13_lv_nmos w=5.0u l=0.13u ad=0.95p as=1.7p pd=5.38u ps=10.68u

* pull-up
XMP1 Y A p1 VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.51p as=0.285p pd=3.68u ps=1.88u ; 1.5 um: sigma(Vth) 5.0 mV
XMP2 p1 A p2 VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.285p as=0.285p pd=1.88u ps=1.88u
XMP3 p2 A p3 VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.285p as=0.285p pd=1.88u ps=1.88u
XMP4 p3 A VDD VDD sg13_lv_pmos w=1.5u l=0.13u ad=0.285p as=0.51p pd=1.88u ps=3.68u
.ends ms_stage_s
