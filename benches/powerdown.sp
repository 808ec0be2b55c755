distamp powerdown: supply and input current with en low
.param range_level = {vdd}
.include benches/amplifier.inc

* driving stage held at the enabled vgb; powerdown_long runs the real stage
.include benches/common_mode.inc

* en: high for the operating point, low from 10 ns in the transient
ven2 enstep 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.1n 0)

* driving stage: its common mode holds the enabled vgb
rsrc cm src 50
vin src in dc 0
xdut in out vgb vcm iref range enstep vpin 0 distamp

* meter the amplifier's own supply pin and the next stage apart from iref
vpin vdd vpin dc 0
vload vdd vload dc 0
xrload out vload sky130_fd_pr__res_generic_po w=10 l=20.63

.control
* settle from the enabled state, then read the currents
save i(vpin) i(vload) i(vin) v(vgb) v(xdut.vcas)
tran 1n 2u
meas tran pin_a avg i(vpin) from=1.9u to=2u
meas tran load_a avg i(vload) from=1.9u to=2u
meas tran input_a avg i(vin) from=1.9u to=2u
meas tran vcas_v find v(xdut.vcas) at=2u
meas tran vgb_v find v(vgb) at=2u
let supply_na = 1e9*(pin_a + load_a)
let input_na = 1e9*abs(input_a)
echo "pd_supply_na = $&supply_na"
echo "pd_input_na = $&input_na"
.endc
.end
