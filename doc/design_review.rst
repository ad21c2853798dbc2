Second review of the plan: cases that held
==========================================

Four cases from a second reading of the plan and the specification (nothing was simulated in
that reading). Each entry says what the case is, whether it held for the plan, and what the
project does about it now. The first review's findings R1-R13 and their tests are in
``doc/design_review.rst``.

1. The stopped sensing ring completes its last cycle
----------------------------------------------------

Held. When RUN falls, the NAND output is forced high, but the part of the last period already
in the chain still reaches the ring output, so one more rising edge is counted whenever the NAND
output was low at the stop: D = round(64 R + (delta + d_chain) f1), which with delta f1 near 0.5
sits one code above the plan's floor(64 R + delta f1). Fixed in the sequencer: it subtracts 1 from
the settled count in both modes before scaling (``rtl/marten_seq.sv``; the smoke bench
``tb/seq_smoke_tb.sv`` checks it against a stand-in core that completes its last cycle). The
model, when it comes, carries the same edge. The whole-circuit bench judges code_err on the
sequencer's reading, so the transistor rings decide whether the rule is right at each corner:
a run by hand at tt gave D = 272 in both conversions against 64 R = 272.26 (0.27 code,
``doc/bench-whole.md``); the other corners are not run yet (the bench needs over an hour a
corner).

2. No bench runs the 1024-cycle path on transistors
---------------------------------------------------

Held: the locked function rows run 64 cycles, so sensing bits 10-14 and the 1024 terminal count
are exercised only at block level (``benches/blocks/tcd.sp`` runs both modes of ms_tcd;
``benches/blocks/cnt.sp`` clocks the counters). Not built yet: a recorded make target that runs
one 1024-cycle ms_core conversion at tt and checks the count against 1024 f1/f2. Listed in
``signoff/pending`` as ``issue4-conv1024``.

3. Accuracy is measured with one ring stopped
---------------------------------------------

Held as a risk: tsweep and mismatch run each ring alone (as the plan asks, for run time), so
pulling between the two running rings is not seen by any accuracy row. The rule, for the drawn
core: run both rings together in extracted ms_osc with a real supply impedance at temperatures
where R is near a whole number, and add the ratio change to the trimmed error. Not built yet
(it needs the drawn, extracted core); listed as ``issue4-ring-coupling``.

4. A reset mid-run can restart the reference ring before it has come to rest
----------------------------------------------------------------------------

Held. Fixed in the sequencer: after a reset or a time-out, CLEAR holds CLR high and GO low for at
least 12 host cycles (240 ns at 50 MHz) instead of 4 (``CLEAR_MIN_LONG``); the smoke bench pulses
rst_n for one cycle mid-run and checks that the next CLEAR lasts 12 cycles and the next reading
is right. The whole-circuit bench has no mid-run reset yet; that transistor-level case is part of
the full sequencer bench (pending).
