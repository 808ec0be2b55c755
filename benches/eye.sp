distamp eye: 2 Gb/s PRBS7 into the next stage
.param range_level = {vdd}
.include benches/amplifier.inc
.include benches/prbs7.inc

* 50 ohm source: bias plus 400 mVpp open circuit, 200 mVpp into a match
vbias nsrc 0 dc 0.9 ac 1
rsrc nprbs in 50
xdut in out vgb iref range en vdd 0 distamp

* next stage: 100 ohm of poly to vdd and its input gate
xrload out vdd sky130_fd_pr__res_generic_po w=10 l=20.63
xcload 0 out 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=2.32 pd=13.16 as=3.48 ps=19.74

.control
* hold the source's DC at the bias that the amplifier sets
* The operating point sees the pattern's first level, so take it out here.
repeat 8
  op
  let vgbop = v(vgb)
  let vbiasop = v(vgb) - (v(nprbs) - v(nsrc))
  alter vbias dc = $&vbiasop
end
set vgbset = $&vgbop

* small-signal gain from the incident wave (half the open-circuit voltage)
ac lin 1 1e9 1e9
let gain = 2*v(out)
set wr_singlescale
set wr_vecnames
wrdata eye_ac.txt gain

* centre the pattern on the bias
alter vbias dc = $vgbset

* three PRBS periods, the first dropped by the measurement
save v(out) v(vgb)
tran 5p 191n
wrdata eye.txt v(out) v(vgb)
.endc
.end
