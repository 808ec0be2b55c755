* distamp core wire loads
* Stand-ins for the core's extracted wiring until it is drawn: met1 to met4
* risers from each tap to its met5 pad, about 10 fF each.

.subckt core_wires g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb vss

cg1 g1 vss 10f
cg2 g2 vss 10f
cg3 g3 vss 10f
cg4 g4 vss 10f
cd1 d1 vss 10f
cd2 d2 vss 10f
cd3 d3 vss 10f
cd4 d4 vss 10f
cgt gt vss 10f
cdt dt vss 10f
cvgb vgb vss 20f

.ends core_wires
