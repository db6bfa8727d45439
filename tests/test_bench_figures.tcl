# Figures of the delay and noise decks

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tests harness.tcl]
source [file join $root benches spice.tcl]
set scratch [file join $root build test_bench_figures]
file mkdir $scratch

# Run a deck's .control arithmetic on given measurements and return what it printed.
# Each meas line becomes a let of the given value, or is dropped when none is given,
# and the circuit is a bare 1.8 V supply under a short transient.
proc figures {deck measured} {
    global root scratch
    set handle [open [file join $root benches $deck]]
    set lines [split [read $handle] \n]
    close $handle

    # keep the .control section and give it measurements instead of a transient
    set control {}
    set inside 0
    foreach line $lines {
        if {[string match .control* $line]} {
            set inside 1
        }
        if {!$inside} {
            continue
        }
        if {[regexp {^\s*meas\s+tran\s+(\S+)} $line -> name]} {
            if {[dict exists $measured $name]} {
                lappend control "let $name = [dict get $measured $name]"
            }
            continue
        }
        if {[string trim $line] eq "run"} {
            set line "tran 1n 2n"
        }
        lappend control $line
        if {[string match .endc* $line]} {
            break
        }
    }
    if {![llength $control]} {
        error "no .control section in $deck"
    }

    set name [file rootname $deck]
    set path [file join $scratch $name.sp]
    set handle [open $path w]
    puts $handle "Arithmetic of $deck\nvpwr vpwr 0 1.8\nrload vpwr 0 1k\n.option gmin=1e-15"
    puts $handle [join $control \n]
    puts $handle .end
    close $handle

    # read every printed figure
    set output [::spice::run ngspice $path [file join $scratch $name.log]]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> figure value]} {
            dict set result $figure $value
        }
    }
    return $result
}

# Measurements of the delay deck in seconds, every one 100 ps unless changed
proc delays {args} {
    set measured {}
    foreach name {
        t_eval_lbd_fbuf_1 t_pre_lbd_fbuf_1 t_eval_lbd_buf_1 t_pre_lbd_buf_1
        t_eval_clk_lbd_and2_1 t_eval_a_lbd_and2_1 t_eval_b_lbd_and2_1
        t_pre_clk_lbd_and2_1 t_pre_a_lbd_and2_1 t_pre_b_lbd_and2_1
        t_eval_g_clkgh_lbd_black_1 t_eval_g_clkpg_lbd_black_1 t_eval_g_ghph_lbd_black_1
        t_eval_g_ghgl_lbd_black_1 t_eval_g_ph_lbd_black_1 t_eval_g_gl_lbd_black_1
        t_eval_g_clkghphgl_lbd_black_1
        t_pre_g_clkgh_lbd_black_1 t_pre_g_clkpg_lbd_black_1 t_pre_g_ghph_lbd_black_1
        t_pre_g_ghgl_lbd_black_1 t_pre_g_ph_lbd_black_1 t_pre_g_gl_lbd_black_1
        t_pre_g_clkghphgl_lbd_black_1
        t_eval_p_clkpg_lbd_black_1 t_eval_p_ph_lbd_black_1 t_eval_p_pl_lbd_black_1
        t_pre_p_clkpg_lbd_black_1 t_pre_p_ph_lbd_black_1 t_pre_p_pl_lbd_black_1
    } {
        dict set measured $name 100e-12
    }
    foreach {name value} $args {
        if {![dict exists $measured $name]} {
            error "the delay deck measures no $name"
        }
        if {$value eq "missing"} {
            dict unset measured $name
        } else {
            dict set measured $name $value
        }
    }
    return [figures delay.sp $measured]
}

# Keep a run's figures, or its error where a test reads them
proc kept {script} {
    if {[catch {uplevel 1 $script} result]} {
        return [dict create error $result]
    }
    return $result
}

# Input levels of the noise deck in volts, every one 0.7 V unless changed
proc levels {args} {
    set measured {}
    foreach name {
        vin_lbd_fbuf_1 vin_lbd_buf_1 vin_a_lbd_and2_1 vin_b_lbd_and2_1
        vin_g_gh_lbd_black_1 vin_g_ph_lbd_black_1 vin_g_gl_lbd_black_1
        vin_p_ph_lbd_black_1 vin_p_pl_lbd_black_1
    } {
        dict set measured $name 0.7
    }
    foreach {name value} $args {
        if {![dict exists $measured $name]} {
            error "the noise deck measures no $name"
        }
        if {$value eq "missing"} {
            dict unset measured $name
        } else {
            dict set measured $name $value
        }
    }
    return [figures noise.sp $measured]
}

puts "delay: the slowest evaluation of lbd_and2_1 from each of its three edges"
foreach edge {clk a b} {
    ::test::near "and2 from $edge" {dict get [delays t_eval_${edge}_lbd_and2_1 150e-12] eval_lbd_and2_1} 150 1e-6
    ::test::near "and2 precharge after $edge" {dict get [delays t_pre_${edge}_lbd_and2_1 170e-12] pre_lbd_and2_1} 170 1e-6
}

puts "delay: the slowest evaluation of each output of lbd_black_1"
foreach run {clkgh clkpg ghph ghgl ph gl clkghphgl} {
    set result [kept {delays t_eval_g_${run}_lbd_black_1 150e-12}]
    ::test::near "G through $run" {dict get $result eval_g_lbd_black_1} 150 1e-6
    ::test::near "cell through G's $run" {dict get $result eval_lbd_black_1} 150 1e-6
    ::test::near "P untouched by G's $run" {dict get $result eval_p_lbd_black_1} 100 1e-6
    ::test::near "G precharge after $run" {dict get [delays t_pre_g_${run}_lbd_black_1 170e-12] pre_g_lbd_black_1} 170 1e-6
}
foreach run {clkpg ph pl} {
    set result [kept {delays t_eval_p_${run}_lbd_black_1 150e-12}]
    ::test::near "P through $run" {dict get $result eval_p_lbd_black_1} 150 1e-6
    ::test::near "cell through P's $run" {dict get $result eval_lbd_black_1} 150 1e-6
    ::test::near "P precharge after $run" {dict get [delays t_pre_p_${run}_lbd_black_1 170e-12] pre_lbd_black_1} 170 1e-6
}
::test::near "cell from G when G is slower" {dict get [delays t_eval_g_gl_lbd_black_1 130e-12 t_eval_p_pl_lbd_black_1 120e-12] eval_lbd_black_1} 130 1e-6
::test::near "cell from P when P is slower" {dict get [delays t_eval_g_gl_lbd_black_1 120e-12 t_eval_p_pl_lbd_black_1 130e-12] eval_lbd_black_1} 130 1e-6

puts "delay: mismatch either side of 10%"
# 100 ps against 111.2 ps is 10.07%, against 111.0 ps 9.91%, in both orders
::test::near "precharge just past" {dict get [delays t_pre_clk_lbd_and2_1 111.2e-12] mismatch_lbd_and2_1} [expr {100 * 11.2 / 111.2}] 1e-6
::test::near "evaluate just past" {dict get [delays t_eval_b_lbd_and2_1 111.2e-12] mismatch_lbd_and2_1} [expr {100 * 11.2 / 111.2}] 1e-6
::test::near "just under" {dict get [delays t_pre_p_pl_lbd_black_1 111.0e-12] mismatch_lbd_black_1} \
    [expr {100 * 11.0 / 111.0}] 1e-6
::test::near "G precharge with GH, PH and GL high just past" \
    {dict get [delays t_pre_g_clkghphgl_lbd_black_1 111.2e-12] mismatch_lbd_black_1} [expr {100 * 11.2 / 111.2}] 1e-6
::test::fails "a failed measurement voids the run" {delays t_eval_a_lbd_and2_1 missing} "ngspice *"
::test::fails "a failed G precharge with GH, PH and GL high voids the run" \
    {delays t_pre_g_clkghphgl_lbd_black_1 missing} "ngspice *"
::test::fails "a failed P measurement voids the run" {delays t_pre_p_pl_lbd_black_1 missing} "ngspice *"

puts "noise: the least input of each cell"
foreach input {a b} {
    ::test::near "and2 from $input" {dict get [levels vin_${input}_lbd_and2_1 0.36] nm_lbd_and2_1} 20 1e-6
}
foreach input {gh ph gl} {
    set result [kept {levels vin_g_${input}_lbd_black_1 0.36}]
    ::test::near "G from $input" {dict get $result nm_g_lbd_black_1} 20 1e-6
    ::test::near "cell from G's $input" {dict get $result nm_lbd_black_1} 20 1e-6
}
foreach input {ph pl} {
    set result [kept {levels vin_p_${input}_lbd_black_1 0.36}]
    ::test::near "P from $input" {dict get $result nm_p_lbd_black_1} 20 1e-6
    ::test::near "cell from P's $input" {dict get $result nm_lbd_black_1} 20 1e-6
}
# 0.179 V and 0.181 V of 1.8 V lie either side of 10%
::test::near "just under 10%" {dict get [levels vin_g_gl_lbd_black_1 0.179] nm_lbd_black_1} [expr {100 * 0.179 / 1.8}] 1e-6
::test::near "just over 10%" {dict get [levels vin_b_lbd_and2_1 0.181] nm_lbd_and2_1} [expr {100 * 0.181 / 1.8}] 1e-6
::test::fails "a failed level voids the run" {levels vin_p_pl_lbd_black_1 missing} "ngspice *"

::test::finish bench_figures
