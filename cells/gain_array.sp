* distamp gain array

.subckt gain_array g1 g2 g3 g4 d1 d2 d3 d4 vcas vss

* four cells, repeated so that each draws its own mismatch
x1 g1 d1 vcas vss gain_cell
x2 g2 d2 vcas vss gain_cell
x3 g3 d3 vcas vss gain_cell
x4 g4 d4 vcas vss gain_cell

.ends gain_array
