* distamp line terminations
* res_generic_po, 48.2 ohm/sq typical with a 0.056 um width loss. The kit's
* model has no substrate terminal, so vss only marks the well that the layout
* places them over.

.subckt terminations gt vgb dt vdd vss

* gate line end: 64 ohm to the gate bias, carries the forward wave only
* Sized well above the line so that it stays above 58 ohm at ff_hot (low poly, 85 C), where
* the termination's own noise and its share of the gates' drive set the noise figure on
* the drawn lines' loss. It reads 73 ohm at ss_hot, where S11 still holds about -11 dB.
xrg gt vgb sky130_fd_pr__res_generic_po w=4 l=5.2

* drain line reverse end: 75 ohm to vdd, wide for its share of the cells' DC
* Sized 25 % under the line. The lines' loss droops the gain toward 3 GHz at ss_hot, where
* the poly reads 17 % high, and a low reverse termination takes more of the cells' current
* at low frequency, where the drain line is a short, so it flattens that droop. The same
* lift of the gain near 3 GHz peaks it at ff_cold on the lossless-leaning lines of record,
* and 75 ohm sits between the two (83 ohm left the solved lines 1.52 dB of ripple at ss_hot).
xrd dt vdd sky130_fd_pr__res_generic_po w=10 l=15.5

.ends terminations
