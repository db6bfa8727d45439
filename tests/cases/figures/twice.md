# Test datasheet

<!-- figures.tcl begin -->
<!-- figures.tcl end -->

<!-- figures.tcl begin -->
<!-- figures.tcl end -->
