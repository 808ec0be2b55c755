* distamp bias generator
* Junction areas follow 0.29 um source and drain strips on every finger.

.subckt bias_gen iref nbias irep vgb gts vcm vcas en vdd vss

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

* replica current: the range legs sink 400 or 100 uA from this diode, copied 5:1 into the replica
xmpd irep irep vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=16
+ ad=9.28 pd=68.64 as=10.44 ps=77.22
xirpu irep en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xmprep rg irep vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=0.5 nf=80
+ ad=46.4 pd=343.2 as=47.56 ps=351.78

* replica: four 4 um fingers of M1 beside each cell, so that its centroid is the cells'
* 64 um at 2 mA keeps the cells' length and the first replica's current density, and its
* area holds the cells' current over the replica's to about 2 % in mismatch.
xm1r1 repmid rg vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 pd=17.16 as=3.48 ps=25.74
xm1r2 repmid rg vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 pd=17.16 as=3.48 ps=25.74
xm1r3 repmid rg vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 pd=17.16 as=3.48 ps=25.74
xm1r4 repmid rg vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 pd=17.16 as=3.48 ps=25.74

* cascode at the cells' current density, its drain tied to the gates
* The replica is a cascoded diode, so rg is the cells' gate voltage at the replica's density
* with no amplifier and no loop of its own.
xm2r rg vcas repmid vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20
+ ad=11.6 pd=85.8 as=12.18 ps=90.09
xreppd rg enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 pd=1.58 as=0.145 ps=1.58

* gate shift: 100 uA (high range) or 62.5 uA (low range) from rg through 400 ohm of poly
* The cells sit about 40 mV below the replica's gate, so their current falls where the
* poly is high (ss_hot, whose headroom binds) and rises where it is low (ff_hot, whose
* noise binds). Half the shift follows the range so that the step stays near 8 dB.
* The pmos pair puts back into rg what the sinks draw through the resistor, so the
* replica carries its mirror's current, and the sinks alone set the shift.
xmpsf rg pb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
xmpsr rg irep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
xrb rg vr sky130_fd_pr__res_generic_po w=4 l=32.7
xmssf vr nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
xmpsc srd irep vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
xmnsd srd srd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
xmssr vr srd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 pd=8.58 as=1.16 ps=8.58
xcvr vss vr vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 pd=40.58 as=5.8 ps=40.58

* gate-line sense: gts is joined to gt outside the core; 10 kohm and 2.4 pF keep the wave out
xrgs gts gs sky130_fd_pr__res_generic_po w=0.5 l=92.1
xcgs vss gs vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 m=2 ad=5.8 pd=40.58 as=5.8 ps=40.58

* error amplifier: gates against the replica's gate less the shift
* The loads' mismatch enters scaled by their gm over the pair's, so the pair runs in weak
* inversion and the loads are wide, and the tail's few uA keep the integrator below small.
xmtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 pd=2.58 as=0.29 ps=2.58
xmia la gs tail vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=4 ad=9.28 pd=68.58 as=9.28 ps=68.58
xmib x vr tail vss sky130_fd_pr__nfet_01v8 w=64 l=4 nf=4 ad=9.28 pd=68.58 as=9.28 ps=68.58
xmla la la vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=1 nf=32 ad=37.12 pd=274.56 as=38.28 ps=283.14
xmlb x la vdd vdd sky130_fd_pr__pfet_01v8 w=256 l=1 nf=32 ad=37.12 pd=274.56 as=38.28 ps=283.14

* integrator: the loop's one slow pole, below the bank's corner with the termination
* The driving stage follows vcm, not vgb, so the plant has no integrator of its own and
* the loop settles in one time constant. The cap returns to vss, because the drain
* termination already puts vdd on the output, so a cap to vdd would buy no supply rejection.
xci vss x vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 m=3 ad=5.8 pd=40.58 as=5.8 ps=40.58

* reference for the driving stage: a filtered copy of the gates' target, held in power-down
* The stage's common mode follows this pin, so no DC flows through the termination and a
* range change moves the input with the target.
xrcm vr vcmf sky130_fd_pr__res_generic_po w=0.5 l=92.1
xscmn vcmf en vcm vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58
xscmp vcmf enb vcm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 pd=4.58 as=0.58 ps=4.58
xccm vss vcm vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 m=4 ad=5.8 pd=40.58 as=5.8 ps=40.58

* vgb driver: pmos source against a fixed 1 mA sink, so it sources or sinks 0.6 mA of offset
* The sink's gate is filtered far below 16 MHz. In power-down both sources open and every
* filter holds its charge, so the driver restarts at its last current.
xmpo vgb x pos vdd sky130_fd_pr__pfet_01v8 w=128 l=0.15 nf=32
+ ad=18.56 pd=137.28 as=19.72 ps=145.86
xspo pos enb vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.15 nf=10
+ ad=5.8 pd=42.9 as=6.96 ps=51.48
xsnf nbias en nbh vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 pd=2.58 as=0.29 ps=2.58
xrnf nbh nbf sky130_fd_pr__res_generic_po w=0.5 l=184.2
xcnf vss nbf vss vss sky130_fd_pr__nfet_01v8 w=45 l=8 m=4 ad=13.05 pd=90.58 as=13.05 ps=90.58
xmso vgb nbf nso vss sky130_fd_pr__nfet_01v8 w=104 l=0.5 nf=26
+ ad=10.44 pd=77.22 as=11.6 ps=85.8
xsso nso en vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=2.9 pd=21.45 as=3.48 ps=25.74

* vgb decoupling: holds the termination's return over a seven-bit run on its own
* Wide long units keep the extracted device count low; their channel resistance is counted
* in the gate termination.
xcvgb vss vgb vss vss sky130_fd_pr__nfet_01v8 w=45 l=8 m=280
+ ad=13.05 pd=90.58 as=13.05 ps=90.58

* fixed 100 uA for the cascode bias and the shift, whatever the range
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

* vcas noise filter: 70 pF against the chain puts its corner below 1.5 MHz
* The switch opens in power-down, so the filter keeps its charge while vcas is pulled down.
* It is a wide pmos because an nmos gate at vdd barely turns on with vcas near 1.1 V, and
* its resistance in series with the filter passes the chain's noise at ff_cold.
xsvf vcas enb vcf vdd sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=40
+ ad=23.2 pd=171.6 as=24.36 ps=180.18
xcvf vss vcf vss vss sky130_fd_pr__nfet_01v8 w=45 l=8 m=26 ad=13.05 pd=90.58 as=13.05 ps=90.58

.ends bias_gen
