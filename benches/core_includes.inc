* The blocks of ms_core, for the decks that simulate it whole (power, idle, whole).
.include $ROOT/spice/ms_stage_s.spice
.include $ROOT/spice/ms_nand_s.spice
.include $ROOT/spice/ms_stage_r.spice
.include $ROOT/spice/ms_nand_r.spice
.include $ROOT/spice/ms_ring_s.spice
.include $ROOT/spice/ms_ring_r.spice
.include $ROOT/spice/ms_tff.spice
.include $ROOT/spice/ms_tffl.spice
.include $ROOT/spice/ms_ovf.spice
.include $ROOT/spice/ms_osc.spice
.include $ROOT/spice/ms_cnt_s.spice
.include $ROOT/spice/ms_cnt_r.spice
.include $ROOT/spice/ms_tcd.spice
.include $ROOT/spice/ms_lsh.spice
.include $ROOT/spice/ms_lsd.spice
.include $ROOT/spice/ms_core.spice
