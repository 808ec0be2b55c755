* distamp bias generator
* Junction areas follow 0.29 um source and drain strips on every finger.

.subckt bias_gen iref nbias irep vgb vgbs vcas en vdd vss

* enable inverter, minimum size: it drives only switch gates
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58

* reference diode: 100 uA unit, L = 0.5 um for matching; always on so that iref never floats
xmref iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16

* mirror gate line: passed from iref when enabled, grounded when not, which stops every nmos mirror
xpassn iref en nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xpassp iref enb nbias vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xnbpd nbias enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58

* replica current: the range legs sink 400 or 100 uA from this diode, copied 5:4 into the replica
* Ten units against eight give each of the four replica fingers about 120 uA, close to the
* density of the three-finger replica that the shift below was first sized for.
xmpd irep irep vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16
+ ad=9.28 pd=68.64 as=10.44 ps=77.22
xirpu irep en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xmprep rep irep vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.5 nf=20
+ ad=11.6 pd=85.8 as=12.76 ps=94.38

* replica: one 4 um finger of M1 beside each cell, so that its centroid is the cells'
* Their drains join on one strap along the core; the cascode stays at the bias generator,
* which keeps the loop's high-impedance node rep short.
xm1r1 repmid rg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58
xm1r2 repmid rg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58
xm1r3 repmid rg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58
xm1r4 repmid rg vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58
* cascode at the cells' current density
xm2r rep vcas repmid vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5
+ ad=2.9 pd=21.45 as=3.48 ps=25.74

* replica gate shift: 100 uA (high range) or 62 uA (low range) through 450 ohm of poly
* The cells sit about 45 mV below the replica's gate, so their current falls where the
* poly is high (ss_hot, whose headroom binds) and rises where it is low (ff_hot, whose
* noise binds): 2.1 mA and 2.6 mA a cell against 2.3 mA at typical. Half the shift
* current follows the range so that the step stays near 8 dB.
xmpsf rg pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
xmpsr rg irep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
xrb rg vgbs sky130_fd_pr__res_generic_po w=1 l=8.8

* replica off with en low
xreppd rep enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58

* replica node load: 24 kohm to a diode matched to the error transistor, so it carries no DC
* It sets the node's pole in both ranges, which holds the loop's phase margin in the low range.
* The drawn node carries about 60 fF of wiring, so 80 kohm left 36 degrees at ss_cold.
xmxd repd repd vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74
xmpxd repd pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74
xrl rep repd sky130_fd_pr__res_generic_po w=0.5 l=220.5

* error transistor: 100 uA in weak inversion for the most gm at the least current
xmx ex rep vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74

* pmos mirror 1:4 into vgb; 0.5 pF on its gate keeps the loop's noise off vgb at 1 GHz
xmpx ex ex vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
xcex vdd ex sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xexpu ex en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xmpout vgb ex vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.15 nf=8
+ ad=4.64 pd=34.32 as=5.8 ps=42.9

* vgb sink: four 100 uA units, the driver's idle current
xmsink vgb nbias vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.5 nf=8
+ ad=4.64 pd=34.32 as=5.8 ps=42.9

* vgb decoupling: 415 pF holds the termination's return current over a seven-bit run
* Long units of 20 x 8 um keep the extracted device count low, and their channel
* resistance (about 1 ohm for the bank) adds to the series 2.9 ohm, whose zero near
* 130 MHz sits under the loop's crossover for phase margin.
xresr vgb vgbc sky130_fd_pr__res_generic_po w=30 l=1.8
xcvgb vss vgbc vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 m=310
+ ad=5.8 pd=40.58 as=5.8 ps=40.58

* fixed 100 uA for the cascode bias and the matched diode, whatever the range
xmnb pb nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
xmpb pb pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74
xpbpu pb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xmpc vcas pb vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=4
+ ad=2.32 pd=17.16 as=3.48 ps=25.74

* cascode bias: one cell finger at cell current density (Vgs of M2) over 3.2 kohm (0.32 V for M1's drain)
* A higher vcas puts M2 into triode at the eye's trough at ss_hot, a lower one M1.
xmc vcas vcas vcn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 pd=8.58 as=1.16 ps=8.58
xrc vcn vss sky130_fd_pr__res_generic_po w=0.5 l=29.4
xvcpd vcas enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58

.ends bias_gen
