# Test datasheet

Text before the tables.

<!-- figures.tcl begin -->

| Cell | Library | Area (µm²) |
|---|---|---|
| lbd_fbuf_1 | figures_domino | 30.0000 |

<!-- figures.tcl end -->

Text after the tables, with µ and − kept.
