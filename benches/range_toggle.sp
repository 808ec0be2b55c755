distamp range_toggle: settling after the range pin falls and rises again
.param range_level = {vdd}
.include benches/amplifier.inc
.include benches/driver.inc

* range: high for the operating point, low from 10 us to 20 us, then high to 30 us
vrange2 rangestep 0 dc {vdd} pwl(0 {vdd} 10u {vdd} 10.0001u 0 20u 0 20.0001u {vdd})

* driving stage, metered
rsrc cm src 50
vin src in dc 0
xdut in out vgb vcm iref rangestep en vpin 0 distamp

* meter the amplifier's own supply pin and the next stage apart from iref
vpin vdd vpin dc 0
vload vdd vload dc 0
xrload out vload sky130_fd_pr__res_generic_po w=10 l=20.63
xcload 0 out 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=2.32 pd=13.16 as=3.48 ps=19.74

.control
save i(vpin) i(vload) v(out) v(rangestep)

* keep each range's levels from its operating point
op
let supply = i(vpin) + i(vload)
let level = v(out)
let pin = v(rangestep)
set supply_high = $&supply
set out_high = $&level
set pin_high = $&pin
echo "operating point, high range: supply $supply_high A, out $out_high V"

alter vrange2 dc = 0
op
let supply = i(vpin) + i(vload)
let level = v(out)
set supply_low = $&supply
set out_low = $&level
echo "operating point, low range: supply $supply_low A, out $out_low V"
alter vrange2 dc = $pin_high

* toggle the range, steps of at most 10 ns
tran 10n 30u 0 10n
let supply = i(vpin) + i(vload)

* check that the run starts in the high range and the pin follows its pwl
meas tran range_first_v find v(rangestep) at=5u
meas tran range_low_v find v(rangestep) at=15u
meas tran range_last_v find v(rangestep) at=25u
let pin_error = abs(range_first_v - $pin_high) + abs(range_low_v) + abs(range_last_v - $pin_high)
let start_error = abs(supply[0]/$supply_high - 1)
if pin_error gt 1m or start_error gt 1m
  echo "range_toggle: the range pin or the starting point is wrong"
  quit 1
end

* time each change until both levels stay within 2 % of that range's operating point
let points = length(time)
foreach segment 1 2
  if $segment = 1
    let change = 10u
    let stop = 20u
    set supply_final = $supply_low
    set out_final = $out_low
    set figure = settle_low_us
    set state = low
  else
    let change = 20u
    let stop = time[points - 1]
    set supply_final = $supply_high
    set out_final = $out_high
    set figure = settle_high_us
    set state = high
  end
  let within = (time ge change) and (time le stop)
  let off = (abs(supply/$supply_final - 1) gt 0.02) or (abs(v(out)/$out_final - 1) gt 0.02)
  let last = vecmax(time*within*off)

  * settled from the next point on; adding 1 s to the earlier points takes them out of vecmin
  if last ge stop
    let settle_us = 1e6*(stop - change)
    echo "range_toggle: still more than 2 % off at the end of the $state segment, so the figure is a lower bound"
  else
    if last lt change
      let settle_us = 0
    else
      let settle_us = 1e6*(vecmin(time + (time le last)) - change)
    end
  end
  echo "$figure = $&settle_us"
end
.endc
.end
