distamp startup: supply current settling after en rises
.param range_level = {vdd}
.include benches/amplifier.inc

* driving stage held at vcm: start-up of the IP alone; powerdown_long runs the real stage
.include benches/common_mode.inc

* en: high for the operating point, low from 10 ns to 1 us, then high
ven2 enstep 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.1n 0 1u 0 1.0001u {vdd})
rsrc cm in 50
xdut in out vgb vcm iref range enstep vdd 0 distamp
xrload out vdd sky130_fd_pr__res_generic_po w=10 l=20.63
xcload 0 out 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=2.32 pd=13.16 as=3.48 ps=19.74

.control
save i(vdd) v(vgb)
tran 1n 5u
let supply = -i(vdd)
meas tran final avg supply from=4.9u to=5u
let error = abs(supply/final - 1)
meas tran settled when error=0.02 fall=last
let settle_us = (settled - 1u)*1e6
echo "settle_us = $&settle_us"
.endc
.end
