# budget_osc: a synthetic run folder of the drawn core's configuration for marten.datasheet

Written for the tests, no tool output: a report with DRC, LVS, extraction, the row ring_start
(2 cycles at ss_cold listed before 1 at tt) and two planted faults, one caught and one not run
to its end.
