distamp bias_loop: gate-bias loop gain and vgb impedance

* supplies and pins
vdd vdd 0 {vdd}
iref vdd iref dc 100u
vrange range 0 {vdd}
ven en 0 {vdd}

* driving stage with its common-mode loop, which follows vcm below 1 MHz
* Its offset is set to zero below, so the port's DC level can be checked against vcm.
.include benches/driver.inc
rsrc cm in 50

* amplifier with the loop opened at the sense joint
* The line's end is gend here, because gt is an operator in ngspice's control language.
xgate in g1 g2 g3 g4 gend 0 gate_line
xdrain dt d1 d2 d3 d4 out 0 drain_line
xcore g1 g2 g3 g4 d1 d2 d3 d4 gend dt vgb gsense vcm vcas iref range en vdd 0 da_core

* next stage: 100 ohm of poly to vdd and its input gate
xrload out vdd sky130_fd_pr__res_generic_po w=10 l=20.63
xcload 0 out 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=2.32 pd=13.16 as=3.48 ps=19.74

* loop break: the choke closes it at DC, the injection opens it above 1 Hz
lbreak gend gsense 1
cinj gsense inj 1
vinj inj 0 dc 0 ac 1
iz 0 vgb dc 0 ac 0
izcas 0 vcas dc 0 ac 0

.control
save v(vdd) v(in) v(vgb) v(vcm) v(gend) v(gsense) v(vcas)
alter vdrvoffset dc = 0
op
let vsupply = v(vdd)
set supply = $&vsupply
foreach r 1 0
  let vrangeset = $r*$supply
  alter vrange dc = $&vrangeset
  op
  let offset = 1000*abs(v(in) - v(vcm))
  echo "in_offset_mv = $&offset"

  * loop gain
  alter vinj ac = 1
  alter iz ac = 0
  alter lbreak = 1
  alter cinj = 1
  ac dec 40 1e3 20e9
  let loop = -v(gend)/v(gsense)
  let loopdb = db(loop)
  let loopph = 180/3.141592654*cph(loop)
  meas ac ugf_hz when loopdb=0 fall=1
  meas ac ph_ugf find loopph at=ugf_hz
  meas ac dc_gain_db find loopdb at=1e3
  let pm = 180 + ph_ugf
  echo "pm_deg = $&pm"

  * closed-loop impedance at vgb
  alter vinj ac = 0
  alter iz ac = 1
  alter lbreak = 1e-15
  alter cinj = 1e-30
  ac dec 40 1e6 20e9
  let zmag = mag(v(vgb))
  meas ac zvgb_ohm max zmag from=100e6 to=3e9
  meas ac zvgb_16m_ohm max zmag from=16e6 to=3e9
  meas ac zvgb_peak_ohm max zmag from=16e6 to=20e9

  * add the vgb bar from the termination to the bank, 132 pH in the core's route table
  * Capacitance-only extraction drops it, and the termination sees it in series with the bank.
  let zbarmag = mag(v(vgb) + j(2*3.141592654*frequency*131.7e-12))
  meas ac zvgb_bar_ohm max zbarmag from=100e6 to=3e9

  * cascode gate impedance
  alter iz ac = 0
  alter izcas ac = 1
  ac dec 40 1e6 20e9
  let zcas = mag(v(vcas))
  meas ac zvcas_ohm max zcas from=1e9 to=20e9
  alter izcas ac = 0
end
.endc
.end
