distamp sp_low: S-parameters, low range
.param range_level = 0
.include benches/amplifier.inc

* driving stage held at vcm: S-parameters need a plain 50 ohm port at the asked level
.include benches/common_mode.inc

* ports: 50 ohm at the input on the driving stage's common mode, the next stage's 100 ohm to vdd at the output
v1 port 0 dc 0 ac 1 portnum 1 z0 50
ecm in port cm 0 1
v2 out 0 dc {vdd} ac 1 portnum 2 z0 100
xdut in out vgb vcm iref range en vdd 0 distamp

.control
sp lin 2000 10e6 20e9
set wr_singlescale
set wr_vecnames
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2

* run again on the substrate bracket with less loss, which K and B1 judge
if lines_brackets > 1
  alterparam lines_lowloss = 1
  reset
  sp lin 2000 10e6 20e9
end
wrdata sp_k.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
