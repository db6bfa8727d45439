# Verilog model tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]

set root [file dirname $here]
set cases [file join $here cases verilog]
set tools [dict create iverilog iverilog vvp vvp yosys yosys]

set scratch [file join $root build tests verilog_[pid]]
file mkdir $scratch

# Find a tool or stop
proc tool {name} {
    set command [dict get $::tools $name]
    if {[auto_execok $command] eq ""} {
        error "$name not found ($command)"
    }
    return $command
}

# Run a command with one tool swapped for another name
proc with_tool {name command script} {
    set saved [dict get $::tools $name]
    dict set ::tools $name $command
    try {
        uplevel 1 $script
    } finally {
        dict set ::tools $name $saved
    }
}

# Check that every input file exists
proc need_files {args} {
    foreach path $args {
        if {![file isfile $path]} {
            error "missing file $path"
        }
    }
}

# Compile a bench with cell models and return its steps as a dict
proc simulate {bench cells {defines {}}} {
    set bench_file [file join $::cases $bench.v]
    set files [list $bench_file]
    foreach cell $cells {
        lappend files [file join $::root cells $cell model.v]
    }
    need_files {*}$files

    set flags {}
    foreach define $defines {
        lappend flags -D$define
    }
    set image [file join $::scratch $bench.vvp]
    file delete $image

    set compiler [tool iverilog]
    set runtime [tool vvp]
    if {[catch {exec $compiler -g2005 -I$::cases {*}$flags -o $image {*}$files 2>@1} message]} {
        error "iverilog failed on $bench: $message"
    }
    if {[string trim $message] ne ""} {
        error "iverilog printed for $bench: $message"
    }
    if {[catch {exec $runtime -n $image 2>@1} output]} {
        error "vvp failed on $bench: $output"
    }

    set steps [dict create]
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {*\$finish called at*} $line]} {
            continue
        }
        if {![regexp {^step ([a-z_0-9]+) ([01xz])$} $line -> label value]} {
            error "unparsed line from $bench: $line"
        }
        if {[dict exists $steps $label]} {
            error "step $label printed twice by $bench"
        }
        dict set steps $label $value
    }
    if {[dict size $steps] == 0} {
        error "no steps from $bench"
    }
    return $steps
}

# Read a model in Yosys
proc yosys_reads {path {defines {}}} {
    need_files $path
    set flags {}
    foreach define $defines {
        lappend flags -D$define
    }
    set reader [tool yosys]
    if {[catch {exec $reader -q -p "read_verilog $flags $path" 2>@1} message]} {
        error "yosys failed on [file tail $path]: $message"
    }
    if {[string trim $message] ne ""} {
        error "yosys printed for [file tail $path]: $message"
    }
    return ok
}

# Check every step of a bench against the expected values
proc check_bench {title bench cells expected {defines {}}} {
    puts "running $bench [join $defines { }]"
    if {[catch {simulate $bench $cells $defines} steps]} {
        ::test::report "$title: $bench runs" 0 $steps
        return
    }
    ::test::equal "$title: $bench prints exactly the expected steps" \
        {lsort [dict keys $steps]} [lsort [dict keys $expected]]
    dict for {label value} $expected {
        ::test::equal "$title: $label" {
            if {![dict exists $steps $label]} { error "step $label missing" }
            dict get $steps $label
        } $value
    }
}

set footed_awake {
    before_precharge x  before_precharge_high x  precharge 0  evaluate_low 0
    rise_in_evaluate 1  precharge_high 0  evaluate_high 1
    fall_in_precharge 0  evaluate_after_fall 0
}
set footed_sleep {
    evaluate 0  asleep x  sleep_b_low x  woken x  woken_high x  woken_low x
    precharge_after_wake 0  evaluate_after_wake 0  rise_after_wake 1
    sleep_only x  sleep_only_released x  precharge_after_sleep_only 0
    asleep_in_precharge x  woken_in_precharge 0
}
set footed_fall {
    evaluate_high 1  fall_in_evaluate x  rise_again x  precharge 0  evaluate_low 0
    unknown_input x  known_again x  unknown_input_in_precharge 0
    unknown_clock x  after_unknown_clock x
}
set footless_awake {
    before_precharge x  precharge 0  evaluate_low 0  rise_in_evaluate 1
    clock_fall_input_high x  input_fall_in_precharge 0  evaluate_after_fall 0
    input_high_in_precharge x  clock_rise_input_high x
    precharge_still_high x  precharge_recovered 0  evaluate_recovered 0
}
set footless_sleep {
    evaluate 0  asleep x  sleep_high x  woken x  woken_high x  woken_low x
    precharge_after_wake 0  evaluate_after_wake 0  rise_after_wake 1
    woken_low_clock_high_input x  precharge_after_input_fall 0
}
set footless_fall {
    evaluate_high 1  fall_in_evaluate x  rise_again x  precharge 0  evaluate_low 0
    unknown_input x  unknown_input_in_precharge x  known_in_precharge 0
}
set powered {
    footed_unpowered x  footless_unpowered x  footed_powered 0  footless_powered 0
    footed_evaluate 1  footless_evaluate 1
    footed_ground_lifted x  footless_ground_lifted x
    footed_ground_restored x  footless_ground_restored x
}

# Steps of the footed AND2
set and2_awake {
    before_precharge x
    precharge_00 0  evaluate_00 0  precharge_01 0  evaluate_01 0
    precharge_10 0  evaluate_10 0  precharge_11 0  evaluate_11 1
    a_rise_b_low 0  b_rise_a_high 1  b_rise_a_low 0  a_rise_b_high 1
    precharge_high 0  evaluate_high 1
}
set and2_sleep {
    evaluate 0  asleep x  sleep_b_low x  woken x  woken_high x  woken_low x
    precharge_after_wake 0  evaluate_after_wake 0  rise_after_wake 1
    sleep_b_only x  sleep_b_only_released x  precharge_after_sleep_b_only 0
    asleep_in_precharge x  woken_in_precharge 0
}
set and2_fall {
    evaluate_high 1  a_fall x  a_rise_again x  evaluate_again 1  b_fall x
    precharge 0  evaluate_low 0
    unknown_a_b_low 0  unknown_a_b_high x  unknown_b_a_low 0  unknown_b_a_high x
}

# Steps of the footed black cell: every vector of GH PH GL PL, precharged and evaluated
set black_awake {before_precharge_g x  before_precharge_p x}
for {set code 0} {$code < 16} {incr code} {
    lassign [split [format %04b $code] ""] gh ph gl pl
    set vector [format %04b $code]
    lappend black_awake precharge_${vector}_g 0 precharge_${vector}_p 0 \
        evaluate_${vector}_g [expr {$gh | ($ph & $gl)}] evaluate_${vector}_p [expr {$ph & $pl}]
}
lappend black_awake \
    gl_rise_ph_low_g 0  gh_rise_ph_low_g 1  gh_alone_g 1  gh_alone_p 0 \
    ph_waits_g 0  ph_waits_p 0  ph_rise_g 1  ph_rise_p 1 \
    precharge_high_g 0  precharge_high_p 0
set black_sleep {
    evaluate_g 0  evaluate_p 0  asleep_g x  asleep_p x  sleep_b_low_g x
    woken_g x  woken_p x  woken_high_p x  woken_low_g x
    precharge_after_wake_g 0  precharge_after_wake_p 0
    evaluate_after_wake_g 0  evaluate_after_wake_p 0
    rise_after_wake_g 1  rise_after_wake_p 1
    sleep_only_g x  sleep_only_p x
    precharge_after_sleep_only_g 0  precharge_after_sleep_only_p 0
    asleep_in_precharge_g x  woken_in_precharge_g 0  woken_in_precharge_p 0
}
set black_fall {
    evaluate_g 1  evaluate_p 1  gl_fall_g x  gl_fall_p 1  pl_fall_p x
    evaluate_gh_g 1  ph_fall_gh_high_g 1  ph_fall_gh_high_p 0  gh_fall_g x
    unknown_cut_off_g 0  unknown_cut_off_p 0  unknown_reached_g x  unknown_reached_p x
    unknown_in_precharge_g 0  unknown_gh_g x  unknown_gh_p 0
}
set gates_powered {
    and2_unpowered x  black_unpowered_g x  black_unpowered_p x
    and2_powered 0  black_powered_g 0
    and2_evaluate 1  black_evaluate_g 1  black_evaluate_p 1
    and2_ground_lifted x  black_ground_lifted_g x  black_ground_lifted_p x
}

# Read every model in Yosys
foreach cell {lbd_fbuf_1 lbd_buf_1 lbd_and2_1 lbd_black_1} {
    set path [file join $root cells $cell model.v]
    puts "reading $cell in yosys"
    ::test::equal "$cell reads in yosys" {yosys_reads $path} ok
    ::test::equal "$cell reads in yosys with power pins" {yosys_reads $path USE_POWER_PINS} ok
}

# Simulate the footed buffer
check_bench "footed awake" fbuf_awake lbd_fbuf_1 $footed_awake
check_bench "footed awake, power pins" fbuf_awake lbd_fbuf_1 $footed_awake USE_POWER_PINS
check_bench "footed sleep and wake" fbuf_sleep lbd_fbuf_1 $footed_sleep
check_bench "footed sleep and wake, power pins" fbuf_sleep lbd_fbuf_1 $footed_sleep USE_POWER_PINS
check_bench "footed fall in evaluate" fbuf_fall lbd_fbuf_1 $footed_fall

# Simulate the footless buffer
check_bench "footless awake" buf_awake lbd_buf_1 $footless_awake
check_bench "footless awake, power pins" buf_awake lbd_buf_1 $footless_awake USE_POWER_PINS
check_bench "footless sleep and wake" buf_sleep lbd_buf_1 $footless_sleep
check_bench "footless sleep and wake, power pins" buf_sleep lbd_buf_1 $footless_sleep USE_POWER_PINS
check_bench "footless fall in evaluate" buf_fall lbd_buf_1 $footless_fall

# Simulate the footed AND2
check_bench "AND2 awake" and2_awake lbd_and2_1 $and2_awake
check_bench "AND2 awake, power pins" and2_awake lbd_and2_1 $and2_awake USE_POWER_PINS
check_bench "AND2 sleep and wake" and2_sleep lbd_and2_1 $and2_sleep
check_bench "AND2 sleep and wake, power pins" and2_sleep lbd_and2_1 $and2_sleep USE_POWER_PINS
check_bench "AND2 fall after the rise" and2_fall lbd_and2_1 $and2_fall

# Simulate the footed black cell
check_bench "black awake" black_awake lbd_black_1 $black_awake
check_bench "black awake, power pins" black_awake lbd_black_1 $black_awake USE_POWER_PINS
check_bench "black sleep and wake" black_sleep lbd_black_1 $black_sleep
check_bench "black sleep and wake, power pins" black_sleep lbd_black_1 $black_sleep USE_POWER_PINS
check_bench "black fall after the rise" black_fall lbd_black_1 $black_fall

# Switch the supplies
check_bench "supplies" power {lbd_fbuf_1 lbd_buf_1} $powered USE_POWER_PINS
check_bench "supplies of the gates" gates_power {lbd_and2_1 lbd_black_1} $gates_powered USE_POWER_PINS

# Fail on missing tools and files
puts "checking failures"
::test::fails "missing simulator fails" {
    with_tool iverilog no-such-iverilog { simulate fbuf_awake lbd_fbuf_1 }
} "iverilog not found*"
::test::fails "missing runtime fails" {
    with_tool vvp no-such-vvp { simulate fbuf_awake lbd_fbuf_1 }
} "vvp not found*"
::test::fails "missing yosys fails" {
    with_tool yosys no-such-yosys { yosys_reads [file join $root verilog lbd_fbuf_1.v] }
} "yosys not found*"
::test::fails "missing bench fails" {simulate no_such_bench lbd_fbuf_1} "missing file*no_such_bench.v"
::test::fails "missing model fails" {simulate fbuf_awake lbd_nocell_1} "missing file*lbd_nocell_1/model.v"
::test::fails "missing model fails in yosys" {
    yosys_reads [file join $root verilog lbd_nocell_1.v]
} "missing file*"

# Fail on garbled input and output
::test::fails "garbled bench fails" {simulate garbled lbd_fbuf_1} "iverilog failed on garbled*"
::test::fails "garbled model fails in yosys" {
    yosys_reads [file join $cases garbled_model.v]
} "yosys failed on garbled_model.v*"
::test::fails "garbled step line fails" {simulate garbled_output {}} "unparsed line*step evaluate"
::test::fails "bench without steps fails" {simulate silent {}} "no steps*"

file delete -force $scratch
::test::finish verilog
