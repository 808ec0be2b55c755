* distamp lines of record
* The specification's lumped sections at Q = 8, each kind's inductance,
* oxide and substrate values taken from its drawn, field-solved section.
.include line_section.sp
.include gate_line.sp
.include drain_line.sp

* one substrate bracket, so the S-parameter benches run once
.param lines_brackets = 1
.csparam lines_brackets = {lines_brackets}
