* da_core, extracted by Magic: the replica and its neighbours, cut down
.subckt da_core g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb vgbs vcas iref range en vdd vss
X0 vss xbias_vgbc vss vss sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.29 as=0 ps=0 w=20 l=8
X1 vss g1 xcells_x1_mid vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X2 xbias_repmid xbias_rg vss vss sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=0.58 ps=4.29 w=4 l=0.15
X3 xbias_rep vcas xbias_repmid vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X4 vss xbias_rg xbias_repmid vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X5 xbias_rg xbias_pb vdd vdd sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.5
X6 vss xbias_rg vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=0.15
X7 xbias_repmid xbias_rg vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29
+ as=1.16 ps=8.58 w=4 l=0.15
X8 vgbs xbias_rg sky130_fd_pr__res_generic_po w=1 l=10.4
Cw0 g1 xbias_rg 1.5177e-16
.ends
