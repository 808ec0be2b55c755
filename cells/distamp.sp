* distamp top

.subckt distamp in out vgb vcm iref range en vdd vss

xgate in g1 g2 g3 g4 gt vss gate_line
xdrain dt d1 d2 d3 d4 out vss drain_line
xcore g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb gt vcm vcas iref range en vdd vss da_core

.ends distamp
