distamp line_q: series quality factor of a full line section at 3 GHz

vdd vdd 0 {vdd}

* drive the first tap and short the second, so the meter reads the series branch of one full section
xgate gin g1 g2 g3 g4 gt 0 gate_line
vg1 g1 0 dc 0 ac 1
vg2 g2 0 dc 0 ac 0
xdrain dt d1 d2 d3 d4 dout 0 drain_line
vd1 d1 0 dc 0 ac 1
vd2 d2 0 dc 0 ac 0

.control
ac lin 1 3e9 3e9
let zgate = 1/i(vg2)
let zdrain = 1/i(vd2)
let qgate = imag(zgate)/real(zgate)
let qdrain = imag(zdrain)/real(zdrain)
echo "q_gate = $&qgate"
echo "q_drain = $&qdrain"
.endc
.end
