* series 10 ohm and shunt 0.5 pF between a 50 ohm and a 100 ohm port
* Remake sp_rc.txt with: cd tests/cases && ngspice -b sp_rc.cir
v1 in 0 dc 0 ac 1 portnum 1 z0 50
r1 in out 10
c1 out 0 0.5p
v2 out 0 dc 0 ac 0 portnum 2 z0 100
.control
sp dec 40 10meg 25g
set wr_singlescale
set wr_vecnames
wrdata sp_rc.txt s_1_1 s_2_1 s_1_2 s_2_2
.endc
.end
