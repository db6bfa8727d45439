# Output stage with one NMOS sleep finger

lbd::begin output_stage 8
set stage [lbd::output_stage 1 0.42 0.62]
lbd::m1 {*}[join [lmap x [dict get $stage outputs] {list $x 2.20}]]
lbd::m1 [dict get $stage dyn] 1.165 [dict get $stage dyn] 1.75
lbd::pin SLEEP_B input [dict get $stage sleep_b] 1.165
lbd::pin X output [lindex [dict get $stage outputs] 0] 1.165
lbd::node dyn [dict get $stage dyn] 1.165
lbd::finish $folder
