* distamp lines of record
* The specification's lumped sections at Q = 8, each kind's inductance,
* oxide and substrate values taken from its drawn, field-solved section.
.include line_section.sp
.include gate_line.sp
.include drain_line.sp

* the amplifier's lines are the lines of record
.subckt gate_line in g1 g2 g3 g4 gt sub
xrecord in g1 g2 g3 g4 gt sub gate_line_record
.ends gate_line

.subckt drain_line dt d1 d2 d3 d4 out sub
xrecord dt d1 d2 d3 d4 out sub drain_line_record
.ends drain_line

* one substrate bracket, so the S-parameter benches run once
.param lines_brackets = 1
.csparam lines_brackets = {lines_brackets}
