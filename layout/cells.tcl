# The cells that layout/run.tcl draws, in order (a cell comes after those it uses), that
# netlist/cells.tcl writes and that check/symmetry.tcl checks.
set layout_cells {topsal_stage topsal_arbiter topsal_stage_pair topsal_dummy topsal_tap topsal_ring topsal_row topsal_delay topsal_launch topsal_ffxor}
