* distamp ideal driving stage
* The source's common mode follows vcm through a 1 s low-pass with no offset,
* so the port sits at v(vcm) by construction and no analysis here sees the
* follower move. Only benches that need this ideal case include it; the others
* include driver.inc, a stage with a real common-mode loop.
ecmsense cmsense 0 vcm 0 1
rcm cmsense cm 1meg noisy=0
ccm cm 0 1u
