* distamp test harness
.include cells/gain_array.sp
.include cells/gate_line.sp
.include cells/drain_line.sp
.include cells/da_core.sp
.include cells/core_wires.sp
.include cells/distamp.sp

* supplies and pins
vdd vdd 0 {vdd}
iref vdd iref dc 100u
vrange range 0 {range_level}
ven en 0 {vdd}
