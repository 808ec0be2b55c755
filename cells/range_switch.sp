* distamp range switch

.subckt range_switch nbias irep range en vdd vss

* base leg: one 100 uA unit, L = 0.5 um as the reference; its en switch matches the range switch's drop
xmb0 lb0 nbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16
xsb0 irep en lb0 vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 pd=8.58 as=2.32 ps=17.16

* high-range leg: three more units, so the cells run at 2.3 mA or 0.6 mA (a step near 7.9 dB)
xmb1 lb1 nbias vss vss sky130_fd_pr__nfet_01v8 w=24 l=0.5 nf=6
+ ad=3.48 pd=25.74 as=4.64 ps=34.32
xsb1 irep range lb1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6
+ ad=3.48 pd=25.74 as=4.64 ps=34.32

.ends range_switch
