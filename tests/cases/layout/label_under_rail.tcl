# Label under the power rail
#
# Deliberate test bug: the node label top lies under the VPWR rail's box, so Magic
# refuses port class and port use for VPWR and the build must fail. The cell takes
# the name that the build is given.

lbd::begin $cell 5
lbd::device MN sky130_fd_pr__nfet_01v8 0.42 0.15 1.00
lbd::device MP sky130_fd_pr__pfet_01v8 0.42 0.15 1.00
lbd::gate MN 1.10
lbd::gate MP 1.10
lbd::strap MN left VGND
lbd::strap MP left VPWR
lbd::li 1.22 0.50 1.60 0.50 1.60 1.80 1.22 1.80
lbd::pin A input 1.00 1.10
lbd::pin Y output 1.60 1.20
lbd::node top 1.60 2.72
lbd::finish $folder
