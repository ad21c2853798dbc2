*-------------------------------------------------------------------------------------------
* ms_osc.spice  both rings, their buffers and first counter stages
*-------------------------------------------------------------------------------------------
.subckt ms_osc RUNS RUNR CLR ROUT QS0 QS1 QS1B QR0 QR1 QR1B VDD VSS
* A ring is counted on its output's rising edge (ms_tff toggles on a rising clock and the
* next stage is clocked from QB), so the first counted edge comes one own period after RUN.

* rings, enabled apart so that a ring bench can run one alone (ms_core ties both to RUN)
XRS RUNS outs VDD VSS ms_ring_s
XRR RUNR outr VDD VSS ms_ring_r

* sensing buffer
XMB1 bs1 outs VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum, a light load on the ring's last stage
XMB2 bs1 outs VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMB3 cks bs1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum, a sharp edge into one ms_tff clock
XMB4 cks bs1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u

* reference buffer
* ROUT clocks both QR0's flip-flop and the EOC latch in ms_tcd from one node, so both see the
* same edge and the latch's hold is set against QR0's clock-to-output alone.
XMB5 br1 outr VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u ; minimum, a light load on the ring's last stage
XMB6 br1 outr VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMB7 ROUT br1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; twice as wide, drives an ms_tff clock, the EOC latch and the wire
XMB8 ROUT br1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u

* first two counter stages
XTS0 cks CLR QS0 qs0b VDD VSS ms_tff
XTS1 qs0b CLR QS1 QS1B VDD VSS ms_tff
XTR0 ROUT CLR QR0 qr0b VDD VSS ms_tff
XTR1 qr0b CLR QR1 QR1B VDD VSS ms_tff
.ends ms_osc
