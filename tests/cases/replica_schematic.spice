* da_core schematic, cut down to the replica
.subckt gain_cell g d vcas vss
xm1 mid g vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28 ad=16.24 pd=120.12 as=17.4 ps=128.7
xm2 d vcas mid vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24 ad=13.92 pd=102.96 as=15.08 ps=111.54
.ends gain_cell

.subckt bias_gen iref nbias irep vgb vgbs vcas en vdd vss
xmprep rep irep vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16
+ ad=9.28 pd=68.64 as=10.44 ps=77.22
xm1r repmid rg vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=3
+ ad=2.32 pd=17.16 as=2.32 ps=17.16
xm2r rep vcas repmid vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 pd=17.16 as=3.48 ps=25.74
xmpsf rg pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 pd=8.58 as=2.32 ps=17.16
xrb rg vgbs sky130_fd_pr__res_generic_po w=1 l=10.4
.ends bias_gen

.subckt da_core g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb vgbs vcas iref range en vdd vss
xcell g1 d1 vcas vss gain_cell
xbias iref nbias irep vgb vgbs vcas en vdd vss bias_gen
.ends da_core
