# Test datasheet

<!-- figures.tcl end -->

| Cell | Library | Area (µm²) |

<!-- figures.tcl begin -->
