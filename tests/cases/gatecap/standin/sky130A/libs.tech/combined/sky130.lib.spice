* Stand-in model library for the gate capacitance tests

* parameters and models that read cleanly
.lib good
.param corner_factor=1
.param MC_PR_SWITCH=0
.include continuous/parameters.spice
.include continuous/global.spice
.include continuous/models.spice
.include corners/legacy.spice
.endl good

* an include that is not there
.lib lost
.include continuous/parameters.spice
.include continuous/absent.spice
.endl lost

* a garbled oxide thickness
.lib garbled
.param corner_factor=1
.param MC_PR_SWITCH=0
.include continuous/parameters.spice
.include continuous/global.spice
.include continuous/garbled.spice
.endl garbled

* two bins that both hold L 0.19 to 0.2
.lib overlap
.param corner_factor=1
.param MC_PR_SWITCH=0
.include continuous/parameters.spice
.include continuous/global.spice
.include continuous/overlap.spice
.endl overlap

* an overlap parameter that names no parameter
.lib undefined
.include continuous/global.spice
.include continuous/models.spice
.endl undefined

* a model card without an oxide thickness
.lib notox
.param corner_factor=1
.param MC_PR_SWITCH=0
.include continuous/parameters.spice
.include continuous/global.spice
.include continuous/notox.spice
.endl notox

* models without a scale option, so sizes are in metres
.lib unscaled
.param corner_factor=1
.param MC_PR_SWITCH=0
.include continuous/parameters.spice
.include continuous/models.spice
.endl unscaled
