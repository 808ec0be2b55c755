distamp sp_low: S-parameters, low range
.param range_level = 0
.include benches/amplifier.inc

* ports: 50 ohm at the input, the next stage's 100 ohm to vdd at the output
v1 in 0 dc 0.9 ac 1 portnum 1 z0 50
v2 out 0 dc {vdd} ac 1 portnum 2 z0 100
xdut in out vgb iref range en vdd 0 distamp

.control
* hold the port's DC at the bias that the amplifier sets
* Repeat, because the vgb sink saturates while the port is far off.
repeat 8
  op
  let vgbop = v(vgb)
  alter v1 dc = $&vgbop
end

sp lin 2000 10e6 20e9
set wr_singlescale
set wr_vecnames
wrdata sp.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
