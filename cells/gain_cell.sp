* distamp gain cell
* Cascode cell tapped between the gate and drain lines. Diffusion areas follow
* 24 fingers of 4 um with 0.29 um shared source and drain strips.

.subckt gain_cell g d vcas vss

* common source: 24 fingers give about 22 mS at 2.4 mA (gm/Id near 9) with 144 fF of gate, inside the line's cut-off budget
xm1 mid g vss vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24
+ ad=13.92 pd=102.96 as=15.08 ps=111.54

* cascode: same width, so its mid-node pole sits near 30 GHz and its drain puts about 55 fF on the drain line
xm2 d vcas mid vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24
+ ad=13.92 pd=102.96 as=15.08 ps=111.54

.ends gain_cell
