distamp interface: vgb in each range, and S21 at 1 GHz against the input's DC offset from vgb
.param range_level = {vdd}
.include benches/amplifier.inc

* 50 ohm port on the driving stage's common mode plus a DC offset of its own
v1 port 0 dc 0 ac 1 portnum 1 z0 50
ecm shifted port cm 0 1
voffset in shifted dc 0
v2 out 0 dc {vdd} ac 1 portnum 2 z0 100
xdut in out vgb iref range en vdd 0 distamp

.control
op
let supply = v(vdd)
set supply = $&supply

foreach high 1 0
  let level = $high*$supply
  alter vrange dc = $&level
  alter voffset dc = 0
  op
  let bias = v(vgb)
  if $high = 1
    echo "vgb_high_v = $&bias"
  else
    echo "vgb_low_v = $&bias"
  end

  * offsets in mV; the lines read "offset HIGH MV S21_DB" for the datasheet
  foreach offset -30 -20 -10 0 10 20 30
    let shift = $offset/1000
    alter voffset dc = $&shift
    sp lin 1 1e9 1e9
    let s21 = db(s_2_1)
    echo "offset $high $offset $&s21"
  end
end
.endc
.end
