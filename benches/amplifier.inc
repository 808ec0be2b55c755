* distamp test harness
.include cells/line_section.sp
.include cells/gate_line.sp
.include cells/drain_line.sp
.include cells/distamp.sp

* supplies and pins
vdd vdd 0 {vdd}
iref vdd iref dc 100u
vrange range 0 {range_level}
ven en 0 {vdd}

* driving stage common mode: follows vgb through a 1 s low-pass, as the
* driving stage's common-mode loop would, so the port sits at v(vgb) by construction
* and no analysis here sees the follower move
ecmsense cmsense 0 vgb 0 1
rcm cmsense cm 1meg noisy=0
ccm cm 0 1u
