* distamp gain cell
* Cascode cell tapped between the gate and drain lines. Diffusion areas follow
* fingers of 4 um with 0.29 um shared source and drain strips.

.subckt gain_cell g d vcas vss

* common source: 28 fingers give about 25 mS at 2.3 mA (gm/Id near 11), with a gate inside the line's cut-off budget
* Four fingers more than the first cut lift gm/Id, which the noise figure at the fast hot corner needs.
xm1 mid g vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.15 nf=28
+ ad=16.24 pd=120.12 as=17.4 ps=128.7

* cascode: 24 fingers keep its mid-node pole sits near 30 GHz and its drain puts about 55 fF on the drain line
xm2 d vcas mid vss sky130_fd_pr__nfet_01v8 w=96 l=0.15 nf=24
+ ad=13.92 pd=102.96 as=15.08 ps=111.54

* local vcas decoupling: two long units, so the four cells give 10.7 pF (15 ohm at 1 GHz)
* Each cell's share sits beside it, because vcas runs about 540 um along the core.
xcvcas vss vcas vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 m=2
+ ad=5.8 pd=40.58 as=5.8 ps=40.58

.ends gain_cell
