distamp range_step: S21 at 1 GHz in both ranges
.param range_level = {vdd}
.include benches/amplifier.inc

* driving stage held at vcm: the step at the asked level; interface judges the ends of its window
.include benches/common_mode.inc

v1 port 0 dc 0 ac 1 portnum 1 z0 50
ecm in port cm 0 1
v2 out 0 dc {vdd} ac 1 portnum 2 z0 100
xdut in out vgb vcm iref range en vdd 0 distamp

.control
op
let supply = v(vdd)
set supply = $&supply

foreach high 1 0
  let level = $high*$supply
  alter vrange dc = $&level

  * check that the port follows this range's vgb
  op
  let offset = 1000*abs(v(in) - v(vcm))
  echo "in_offset_mv = $&offset"

  sp lin 1 1e9 1e9
  let s21 = db(s_2_1)
  set s21_$high = $&s21
end

let step = $s21_1 - $s21_0
echo "step_db = $&step"
.endc
.end
