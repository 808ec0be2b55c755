distamp startup: supply current settling after en rises
.param range_level = {vdd}
.include benches/amplifier.inc

* en: high for the operating point, then low until 100 ns in the transient
ven2 enstep 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd})
vbias in 0 dc 0.9
xdut in out vgb iref range enstep vdd 0 distamp
xrload out vdd sky130_fd_pr__res_generic_po w=10 l=20.63
xcload 0 out 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=2.32 pd=13.16 as=3.48 ps=19.74

.control
* hold the source at the enabled bias
repeat 8
  op
  let vgbop = v(vgb)
  alter vbias dc = $&vgbop
end

save i(vdd) v(vgb)
tran 1n 4u
let supply = -i(vdd)
meas tran final avg supply from=3.9u to=4u
let error = abs(supply/final - 1)
meas tran settled when error=0.02 fall=last
let settle_us = (settled - 100n)*1e6
echo "settle_us = $&settle_us"
.endc
.end
