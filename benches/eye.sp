distamp eye: 2 Gb/s PRBS7 into the next stage
.param range_level = {vdd}
.include benches/amplifier.inc
.include benches/driver.inc
.include benches/prbs7.inc

* 50 ohm source on the driving stage's common mode: 400 mVpp open circuit, 200 mVpp into a match
vac nsrc cm dc 0 ac 1
rsrc nprbs in 50
xdut in out vgb vcm iref range en vdd 0 distamp

* next stage: 100 ohm of poly to vdd and its input gate
xrload out vdd sky130_fd_pr__res_generic_po w=10 l=20.63
xcload 0 out 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=2.32 pd=13.16 as=3.48 ps=19.74

.control
* small-signal gain from the incident wave (half the open-circuit voltage)
ac lin 1 1e9 1e9
let gain = 2*v(out)
set wr_singlescale
set wr_vecnames
wrdata eye_ac.txt gain

* three PRBS periods, the first dropped by the measurement
save v(out) v(vgb)
tran 5p 191n
wrdata eye.txt v(out) v(vgb)
.endc
.end
