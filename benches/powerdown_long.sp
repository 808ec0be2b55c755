distamp powerdown_long: 50 us with en low, then settling after en rises
.param range_level = {vdd}
.include benches/amplifier.inc
.include benches/driver.inc

* en: high for the operating point, low from 10 ns to 50.01 us, then high
ven2 enstep 0 dc {vdd} pwl(0 {vdd} 10n {vdd} 10.1n 0 50.01u 0 50.0101u {vdd})

* driving stage, metered
rsrc cm src 50
vin src in dc 0
xdut in out vgb vcm iref range enstep vpin 0 distamp

* meter the amplifier's own supply pin and the next stage apart from iref
vpin vdd vpin dc 0
vload vdd vload dc 0
xrload out vload sky130_fd_pr__res_generic_po w=10 l=20.63
xcload 0 out 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=2.32 pd=13.16 as=3.48 ps=19.74

.control
save i(vpin) i(vload) i(vin) v(out)

* keep the enabled levels from the operating point
op
let supply = i(vpin) + i(vload)
let level = v(out)
set supply_on = $&supply
set out_on = $&level
echo "operating point with en high: supply $supply_on A, out $out_on V"

* run 20 us past en rising, steps of at most 10 ns
tran 10n 70.01u 0 10n
let supply = i(vpin) + i(vload)
let start_error = abs(supply[0]/$supply_on - 1)
if start_error gt 1m
  echo "powerdown_long: the transient does not start from the operating point"
  quit 1
end

* average the last 10 us of power-down
meas tran supply_a avg supply from=40.01u to=50.01u
meas tran input_a avg i(vin) from=40.01u to=50.01u
let supply_na = 1e9*abs(supply_a)
let input_na = 1e9*abs(input_a)
echo "pdl_supply_na = $&supply_na"
echo "pdl_input_na = $&input_na"

* find the last point after en rises where either level is more than 2 % off
let rise = 50.01u
let points = length(time)
let stop = time[points - 1]
let after = time ge rise
let off = (abs(supply/$supply_on - 1) gt 0.02) or (abs(v(out)/$out_on - 1) gt 0.02)
let last = vecmax(time*after*off)

* settled from the next point on; adding 1 s to the earlier points takes them out of vecmin
if last ge stop
  let settle_us = 1e6*(stop - rise)
  echo "powerdown_long: still more than 2 % off at the end of the run, so the figure is a lower bound"
else
  if last lt rise
    let settle_us = 0
  else
    let settle_us = 1e6*(vecmin(time + (time le last)) - rise)
  end
end
echo "pdl_settle_us = $&settle_us"
.endc
.end
