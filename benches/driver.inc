* distamp driving stage
* The stage that drives distamp: a 50 ohm output (the series resistor or port
* is in each bench) whose common-mode loop holds its output level at vgb plus
* the loop's own 10 mV offset, with a single pole at 1 MHz. It stands outside
* the IP, so it is behavioural. The offset's sign pushes the gates up, which
* takes headroom at the eye's trough.
* The datasheet asks the stage to freeze its common-mode loop while en is low,
* and so does this model: each bench joins drven to the amplifier's en.

* common-mode loop, held while drven is low
* The hold keeps 1 nS so the node is never left floating; it droops by 1 % in 1.6 ms.
edrvsense drvsense 0 vcm 0 1
vdrvoffset drvtarget drvsense dc 10m
bdrvloop drvtarget drvloop i = (v(drvtarget) - v(drvloop))*(v(drven) > 0.5*v(vdd) ? 1m : 1n)
cdrvloop drvloop 0 159.155p

* output level within the rails
bdrvout cm 0 v = min(max(v(drvloop), 0), v(vdd))
