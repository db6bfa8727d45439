* Stand-in global parameters
.option scale=1.0u

.param
+ tox_nom = 4E-09
+ process_mc_factor = 1
+ tox_ratio = {tox_corner/tox_nom} ;  oxide against nominal
