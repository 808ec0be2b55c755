* distamp driving stage common mode
* The source's common mode follows vgb through a 1 s low-pass, as the driving
* stage's common-mode loop would, so the port sits at v(vgb) by construction
* and no analysis here sees the follower move.
ecmsense cmsense 0 vgb 0 1
rcm cmsense cm 1meg noisy=0
ccm cm 0 1u
