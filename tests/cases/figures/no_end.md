# Test datasheet

<!-- figures.tcl begin -->

| Cell | Library | Area (µm²) |
|---|---|---|
