distamp power: supply power with no signal, high range
.param range_level = {vdd}
.include benches/amplifier.inc
.include benches/driver.inc

* source at the driving stage's common mode, next stage on the output
rsrc cm in 50
xdut in out vgb vcm iref range en vdd 0 distamp
xrload out vdd sky130_fd_pr__res_generic_po w=10 l=20.63
xcload 0 out 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=2.32 pd=13.16 as=3.48 ps=19.74

.control
* idle current from a transient, not from the operating point alone
save i(vdd) v(vdd)
tran 1n 2u
let power = -v(vdd)*i(vdd)
meas tran power_w avg power from=1.8u to=2u
let power_mw = 1000*power_w
echo "power_mw = $&power_mw"
.endc
.end
