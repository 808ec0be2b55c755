distamp bringup: DC level at each pin and the supply current in each range
.param range_level = {vdd}
.include benches/amplifier.inc
.include benches/driver.inc

* source at the driving stage's common mode, next stage on the output
rsrc cm in 50
xdut in out vgb vcm iref range en vpin 0 distamp

* meter the amplifier's own supply pin and the next stage apart from iref
vpin vdd vpin dc 0
vload vdd vload dc 0
xrload out vload sky130_fd_pr__res_generic_po w=10 l=20.63
xcload 0 out 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=5 ad=2.32 pd=13.16 as=3.48 ps=19.74

.control
save v(vgb) v(vcm) v(xdut.vcas) v(iref) v(out) v(in) i(vpin) i(vload)

* high range
op
let vgb = v(vgb)
let vcas = v(xdut.vcas)
let iref = v(iref)
let out = v(out)
let offset = 1000*(v(in) - v(vcm))
let pin = 1000*i(vpin)
let load = 1000*i(vload)
echo "vgb_high_v = $&vgb"
echo "vcas_high_v = $&vcas"
echo "iref_high_v = $&iref"
echo "out_high_v = $&out"
echo "in_offset_high_mv = $&offset"
echo "pin_high_ma = $&pin"
echo "load_high_ma = $&load"

* low range
alter vrange dc = 0
op
let vgb = v(vgb)
let vcas = v(xdut.vcas)
let iref = v(iref)
let out = v(out)
let offset = 1000*(v(in) - v(vcm))
let pin = 1000*i(vpin)
let load = 1000*i(vload)
echo "vgb_low_v = $&vgb"
echo "vcas_low_v = $&vcas"
echo "iref_low_v = $&iref"
echo "out_low_v = $&out"
echo "in_offset_low_mv = $&offset"
echo "pin_low_ma = $&pin"
echo "load_low_ma = $&load"
.endc
.end
