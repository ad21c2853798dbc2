* ms_lsd: host-to-sensor input buffer (GO, CLR, MODE): two VDD-rail inverters, non-inverting.
*
* IN comes from a kit sg13g2_buf_1 on VHOST (0 / 1.08-1.32 V). A high IN lies above VDD
* (0.7-0.9 V), which only turns the first pmos off harder (gate above its source), so no
* static current flows in either state; thin-oxide sg13_lv gates are fine at 1.32 V. The
* second inverter restores VDD levels and drives the sensor-domain load.
*
* Load sized for: CLR, the largest, fans out to 27 flip-flop clears (each ~0.8 fF of gates:
* NOR and CNOR inputs) plus ~500 um of wire: ~100 fF. GO and MODE are lighter.
* Nothing here is timing-critical (CLEAR lasts >= 4 host cycles and waits for EOC to read 0;
* GO starts both rings through ms_tcd's RUN gate together), so edges of ~10-20 ns into
* 100 fF at ss_cold are enough, and leakage at ff_hot sets the sizes (3 copies on the
* sensor rail): nmos as 2-stacks at 0.13 um (longer nmos leak more in this kit), pmos at
* L = 0.5 um.
*
.subckt ms_lsd IN OUT VDD VSS
* input inverter: small, gates see the 1.2 V host level
XMN1 inb IN n1 VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.068p as=0.038p pd=1.08u ps=0.58u
XMN1B n1 IN VSS VSS sg13_lv_nmos w=0.2u l=0.13u ad=0.038p as=0.068p pd=0.58u ps=1.08u
XMP1 inb IN VDD VDD sg13_lv_pmos w=0.3u l=0.5u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* output inverter for ~100 fF
XMN2 OUT inb n2 VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.204p as=0.114p pd=1.88u ps=0.98u
XMN2B n2 inb VSS VSS sg13_lv_nmos w=0.6u l=0.13u ad=0.114p as=0.204p pd=0.98u ps=1.88u
XMP2 OUT inb VDD VDD sg13_lv_pmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* estimated wire load
XCW1 inb VSS cparasitic c=0.3f
.ends ms_lsd
