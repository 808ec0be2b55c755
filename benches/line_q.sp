distamp line_q: series quality factor of each kind of line section at 3 GHz

vdd vdd 0 {vdd}

* A section's series branch alone: drive one of its ends and short the other, so
* the shunts at both ends sit across sources and the meter reads the branch.
* Every other tap of the line floats.

* q_gate, q_drain: a full section of the lines of record (gate_line_record,
* drain_line_record), which the line_q rows describe whichever lines are in use
xgrec gr0 gr1 gr2 gr3 gr4 grt 0 gate_line_record
vgrec1 gr1 0 dc 0 ac 1
vgrec2 gr2 0 dc 0 ac 0
xdrec drt dr1 dr2 dr3 dr4 drout 0 drain_line_record
vdrec1 dr1 0 dc 0 ac 1
vdrec2 dr2 0 dc 0 ac 0

* q_<kind>_lines: each kind in the amplifier's lines in use (the record, or the
* solved lines with -D lines=solved, whose gate taps include the core stubs)
xghalf gh0 gh1 gh2 gh3 gh4 ght 0 gate_line
vghalf0 gh0 0 dc 0 ac 0
vghalf1 gh1 0 dc 0 ac 1
xgfull gf0 gf1 gf2 gf3 gf4 gft 0 gate_line
vgfull1 gf1 0 dc 0 ac 1
vgfull2 gf2 0 dc 0 ac 0
xgend ge0 ge1 ge2 ge3 ge4 get 0 gate_line
vgend4 ge4 0 dc 0 ac 1
vgendt get 0 dc 0 ac 0
xdend de0 de1 de2 de3 de4 deo 0 drain_line
vdend0 de0 0 dc 0 ac 0
vdend1 de1 0 dc 0 ac 1
xdfull df0 df1 df2 df3 df4 dfo 0 drain_line
vdfull1 df1 0 dc 0 ac 1
vdfull2 df2 0 dc 0 ac 0
xdhalf dh0 dh1 dh2 dh3 dh4 dho 0 drain_line
vdhalf4 dh4 0 dc 0 ac 1
vdhalfo dho 0 dc 0 ac 0

.control
ac lin 1 3e9 3e9
* Q = imag(Z)/real(Z) of Z = 1/i through the shorted end
let qgate = imag(1/i(vgrec2))/real(1/i(vgrec2))
let qdrain = imag(1/i(vdrec2))/real(1/i(vdrec2))
let qgh = imag(1/i(vghalf0))/real(1/i(vghalf0))
let qgf = imag(1/i(vgfull2))/real(1/i(vgfull2))
let qge = imag(1/i(vgendt))/real(1/i(vgendt))
let qde = imag(1/i(vdend0))/real(1/i(vdend0))
let qdf = imag(1/i(vdfull2))/real(1/i(vdfull2))
let qdh = imag(1/i(vdhalfo))/real(1/i(vdhalfo))
echo "q_gate = $&qgate"
echo "q_drain = $&qdrain"
echo "q_gate_half_lines = $&qgh"
echo "q_gate_full_lines = $&qgf"
echo "q_gate_end_lines = $&qge"
echo "q_drain_end_lines = $&qde"
echo "q_drain_full_lines = $&qdf"
echo "q_drain_half_lines = $&qdh"
.endc
.end
