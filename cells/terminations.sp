* distamp line terminations
* res_generic_po, 48.2 ohm/sq typical with a 0.056 um width loss. The kit's
* model has no substrate terminal, so vss only marks the well that the layout
* places them over.

.subckt terminations gt vgb dt vdd vss

* gate line end: 55 ohm to the gate bias, carries the forward wave only
* Sized 10 % above the line so that it stays above 50 ohm at ff_hot (low poly, 85 C), where
* the termination's own noise and its share of the gates' drive set the noise figure.
* It reads 64 ohm at ss_hot, which costs S11 about 3 dB there and still leaves -13.2 dB.
xrg gt vgb sky130_fd_pr__res_generic_po w=4 l=4.74

* drain line reverse end: 100 ohm to vdd, wide for half the cells' 10 mA DC
xrd dt vdd sky130_fd_pr__res_generic_po w=10 l=20.63

.ends terminations
