*-------------------------------------------------------------------------------------------
* core_includes.inc  levels of ms_core above the listed leaf cells
*-------------------------------------------------------------------------------------------
* The leaf cells (signoff/marten.toml, library.cells) come from signoff, as their schematic or
* their extracted layout; including them here would hide a drawn cell.
.include $ROOT/spice/ms_cnt_s.spice
.include $ROOT/spice/ms_cnt_r.spice
.include $ROOT/spice/ms_core.spice
