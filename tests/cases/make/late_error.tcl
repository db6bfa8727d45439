# Layout that fails after Magic has written every view

source $root/cells/$cell/layout.tcl
error "failing after the views are written"
