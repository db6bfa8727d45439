* Stand-in device models without an oxide thickness
.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1 nf = 1
+ ad = 0 as = 0
Msky130_fd_pr__nfet_01v8 d g s b stand_model l = {l} w = {w} ad = {ad} as = {as}

.model stand_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 2E-7 wmin = 4.2E-7
+ wmax = 1E-6 epsrox = 3.9 toxe = 4E-9
+ cgso = {2E-10/tox_ratio} cgdo = {2E-10/tox_ratio}

.model stand_model.2 nmos
+ level = 54 lmin = 2E-7 lmax = 1E-6 wmin = 4.2E-7
+ wmax = 1E-6 epsrox = 3.9
+ cgso = '3E-10 / tox_ratio' cgdo = '3E-10 / tox_ratio'
.ends sky130_fd_pr__nfet_01v8
