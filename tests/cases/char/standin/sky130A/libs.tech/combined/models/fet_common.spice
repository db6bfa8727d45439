* Stand-in model file
.param fet_common=1
