distamp core_current: the cells' DC current over the reference, both ranges

* supplies and pins
vdd vdd 0 {vdd}
iref vdd iref dc 100u
vrange range 0 {vdd}
ven en 0 {vdd}

* gate line at DC: every tap and the termination on one node, fed from a 50 ohm source on vgb
xcore gates gates gates gates d1 d2 d3 d4 gates drains vgb gates vcm vcas iref range en vdd 0 da_core

* driving stage held at vcm: the window rows judge the mirrors with the gates at their target
.include benches/common_mode.inc
rsrc cm gates 50

* drain line at DC: every tap metered into the reverse termination and the next stage
vd1 drains d1 dc 0
vd2 drains d2 dc 0
vd3 drains d3 dc 0
vd4 drains d4 dc 0
xrload drains vdd sky130_fd_pr__res_generic_po w=10 l=20.63

.control
* high range, then low
op
let ratio = (i(vd1) + i(vd2) + i(vd3) + i(vd4))/100u
echo "high_over_iref = $&ratio"
alter vrange dc = 0
op
let ratio = (i(vd1) + i(vd2) + i(vd3) + i(vd4))/100u
echo "low_over_iref = $&ratio"
.endc
.end
