* distamp test harness
.include cells/line_section.sp
.include cells/gate_line.sp
.include cells/drain_line.sp
.include cells/distamp.sp

* supplies and pins
vdd vdd 0 {vdd}
iref vdd iref dc 100u
vrange range 0 {range_level}
ven en 0 {vdd}
