* Stand-in model file
.param fet_tt=1
