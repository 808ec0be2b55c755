* distamp driving stage
* The stage that drives distamp: a 50 ohm output (the series resistor or port
* is in each bench) whose common-mode loop holds its output level at the vcm
* pin plus the loop's own 10 mV offset, with a single pole at 1 MHz. It stands
* outside the IP, so it is behavioural. The offset's sign pushes the gates up,
* which takes headroom at the eye's trough.

* common-mode loop
edrvsense drvsense 0 vcm 0 1
vdrvoffset drvtarget drvsense dc 10m
rdrvloop drvtarget drvloop 1k noisy=0
cdrvloop drvloop 0 159.155p

* output level within the rails
bdrvout cm 0 v = min(max(v(drvloop), 0), v(vdd))
