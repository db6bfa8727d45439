* Stand-in corner parameters
.param tox_corner = {4e-09+corner_factor*0.0} + process_mc_factor*MC_PR_SWITCH*AGAUSS(0,1e-10,1)
