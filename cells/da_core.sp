* distamp core
.include gain_cell.sp
.include gain_array.sp
.include bias_gen.sp
.include range_switch.sp
.include terminations.sp

.subckt da_core g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb gts vcm vcas iref range en vdd vss

xcells g1 g2 g3 g4 d1 d2 d3 d4 vcas vss gain_array
xbias iref nbias irep vgb gts vcm vcas en vdd vss bias_gen
xrange nbias irep range en vdd vss range_switch
xterm gt vgb dt vdd vss terminations

.ends da_core
