* distamp test harness
.include cells/distamp.sp

* supplies and pins
vdd vdd 0 {vdd}
iref vdd iref dc 100u
vrange range 0 {range_level}
ven en 0 {vdd}
