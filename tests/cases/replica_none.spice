* da_core, extracted by Magic: no replica finger
.subckt da_core g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb vgbs vcas iref range en vdd vss
X0 vss g1 xcells_x1_mid vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X1 xbias_rep vcas xbias_repmid vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X2 vss xbias_rg vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X3 xbias_rg xbias_pb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
.ends
