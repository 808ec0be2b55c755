distamp interface: vcm in each range, and S21 at 1 GHz against the driving stage's offset from vcm
.param range_level = {vdd}
.include benches/amplifier.inc
.include benches/driver.inc

* 50 ohm port on the driving stage's output level, whose offset from vcm is stepped below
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

  * vcm with the stage exactly at its level
  alter vdrvoffset dc = 0
  op
  let bias = v(vcm)
  if $high = 1
    echo "vcm_high_v = $&bias"
  else
    echo "vcm_low_v = $&bias"
  end

  * offsets in mV; the lines read "offset HIGH MV S21_DB" for the datasheet
  foreach offset -30 -20 -10 0 10 20 30
    let shift = $offset/1000
    alter vdrvoffset dc = $&shift
    sp lin 1 1e9 1e9
    let s21 = db(s_2_1)
    echo "offset $high $offset $&s21"

    * keep the window's two ends
    if $offset = -30
      set s21_m30_$high = $&s21
    end
    if $offset = 30
      set s21_p30_$high = $&s21
    end
  end
end

echo "s21_minus30_db = $s21_m30_1"
echo "s21_plus30_db = $s21_p30_1"
let step = $s21_m30_1 - $s21_m30_0
echo "step_minus30_db = $&step"
let step = $s21_p30_1 - $s21_p30_0
echo "step_plus30_db = $&step"
.endc
.end
