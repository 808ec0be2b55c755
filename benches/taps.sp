distamp taps: capacitance that the core puts on each line tap
.param range_level = {vdd}

* supplies and pins
vdd vdd 0 {vdd}
iref vdd iref dc 100u
vrange range 0 {range_level}
ven en 0 {vdd}

* core held at its operating point: chokes stand in for the lines at DC only
.include benches/common_mode.inc
vsrc cm in dc 0
lin in g1 1
lg12 g1 g2 1
lg23 g2 g3 1
lg34 g3 g4 1
lgt g4 gt 1
ldt dt d1 1
ld12 d1 d2 1
ld23 d2 d3 1
ld34 d3 d4 1
lout d4 out 1
rload out vdd 100 noisy=0
xcore g1 g2 g3 g4 d1 d2 d3 d4 gt dt vgb gt vcm vcas iref range en vdd 0 da_core

* probe one tap at a time through a DC block
vtg tg 0 dc 0 ac 0
ctg tg g2 1
vtd td 0 dc 0 ac 0
ctd td d2 1

.control
save i(vtg) i(vtd)

* an inner tap of each line: the end taps differ by under 1 %
alter vtg ac = 1
ac lin 1 1e9 1e9
let cgate = -1e15*imag(i(vtg))/(2*pi*frequency)
echo "cg_tap_ff = $&cgate"
alter vtg ac = 0
alter vtd ac = 1
ac lin 1 1e9 1e9
let cdrain = -1e15*imag(i(vtd))/(2*pi*frequency)
echo "cd_tap_ff = $&cdrain"
.endc
.end
