* ms_osc: the drawn core of marten-sense: both rings, each with its first two counter stages.
*
* RUNS and RUNR enable the sensing and reference rings; ms_core ties both to RUN, the ring
* benches run one ring alone. Each ring output is buffered by two minimum inverters before it
* clocks its first ms_tff, so the ring's last stage sees about the load of any other stage and
* the counter sees a sharp edge. The reference buffer's output is ROUT, which clocks both QR0's
* flip-flop and ms_tcd's EOC latch: one node, so the latch and the counter see the same edge
* (the latch's hold against QR0's clock-to-output, architecture "Counted edge and window").
* Counted edge: the rising edge of each ring output (ms_tff toggles on its clock's rising edge,
* the next stage is clocked from QB), so the first counted edge comes one own period after RUN.
.subckt ms_osc RUNS RUNR CLR ROUT QS0 QS1 QS1B QR0 QR1 QR1B VDD VSS
XRS RUNS outs VDD VSS ms_ring_s
XRR RUNR outr VDD VSS ms_ring_r
* sensing buffer: minimum inverters (0.15/0.22 um at 0.13 um; the first one's gate is about half
* a sensing stage's, the second drives one ms_tff clock input)
XMB1 bs1 outs VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMB2 bs1 outs VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMB3 cks bs1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMB4 cks bs1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
* reference buffer: the second inverter is twice as wide, since ROUT drives an ms_tff clock
* input, the EOC latch clock in ms_tcd and the wire between them
XMB5 br1 outr VSS VSS sg13_lv_nmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XMB6 br1 outr VDD VDD sg13_lv_pmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMB7 ROUT br1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XMB8 ROUT br1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
* first two counter stages of each ring
XTS0 cks CLR QS0 qs0b VDD VSS ms_tff
XTS1 qs0b CLR QS1 QS1B VDD VSS ms_tff
XTR0 ROUT CLR QR0 qr0b VDD VSS ms_tff
XTR1 qr0b CLR QR1 QR1B VDD VSS ms_tff
* estimated wire loads: ring outputs to their buffers (~3 um), ROUT to ms_tcd (~20 um)
XCW1 outs VSS cparasitic c=0.3f
XCW2 outr VSS cparasitic c=0.3f
XCW3 cks VSS cparasitic c=0.5f
XCW4 ROUT VSS cparasitic c=2f
.ends ms_osc
