# Verilog delay generator tests

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]

set root [file dirname $here]
source [file join $root char verilog.tcl]
set generator [file join $root char verilog.tcl]
set cases [file join $here cases verilog_delays]
set typical [file join $cases typical.lib]

set scratch [file join $root build tests verilog_delays_[pid]]
file delete -force $scratch
file mkdir $scratch

# Collect the generator's lines instead of printing them
set said {}
proc ::verilog::say {text} {
    lappend ::said $text
}

# Give the paths of a cell in one case Liberty at a reference point
proc paths {file cell {transition 0.1} {load 0.005}} {
    set library [::kit::library [file join $::cases $file]]
    return [::verilog::paths $library $cell $transition $load]
}

# Give the delays of one path, in ns
proc delays {file cell text {transition 0.1} {load 0.005}} {
    foreach path [paths $file $cell $transition $load] {
        if {[lindex $path 0] eq $text} {
            return [lindex $path 1]
        }
    }
    error "no path ($text) in $cell"
}

# Give the texts of every path of a cell
proc texts {file cell} {
    set result {}
    foreach path [paths $file $cell] {
        lappend result [lindex $path 0]
    }
    return $result
}

# Run the generator as the build does, and fail with what it printed
proc generate {args} {
    if {[catch {exec tclsh $::generator {*}$args 2>@1} output options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
            regsub {\n?child process exited abnormally$} $output {} output
        }
        error $output
    }
    return $output
}

# Read a text file
proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Run a tool and fail on an error or on anything it prints
proc quiet {title args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} {
        error "$tool not found"
    }
    if {[catch {exec {*}$args 2>@1} message]} {
        error "$title failed: $message"
    }
    if {[string trim $message] ne ""} {
        error "$title printed: $message"
    }
    return ok
}

puts "reading delays at the reference point"
set footed_paths {{posedge CLK => (X : CLK)} {negedge CLK => (X : CLK)} {A => X}}
::test::equal "footed paths, in Liberty order" {texts typical.lib lbd_fbuf_1} $footed_paths
::test::near "CLK rise, rising_edge cell_rise" {delays typical.lib lbd_fbuf_1 {posedge CLK => (X : CLK)}} 0.150 1e-9
::test::near "CLK fall, falling_edge cell_fall" {delays typical.lib lbd_fbuf_1 {negedge CLK => (X : CLK)}} 0.210 1e-9
::test::near "A rise, combinational_rise cell_rise" {delays typical.lib lbd_fbuf_1 {A => X}} 0.120 1e-9
::test::equal "footless paths" {texts typical.lib lbd_buf_1} {{A => X}}
::test::equal "footless A rise and fall" {delays typical.lib lbd_buf_1 {A => X}} {0.09 0.17}
::test::equal "rise and fall in two groups, in ps and fF" {paths ps.lib lbd_buf_1} {{{A => X} {0.09 0.17}}}

puts "reading both outputs of the black cell"
set black_paths [list \
    {posedge CLK => (G : CLK)} {negedge CLK => (G : CLK)} {GH => G} {PH => G} {GL => G} \
    {posedge CLK => (P : CLK)} {negedge CLK => (P : CLK)} {PH => P} {PL => P}]
::test::equal "black paths, G before P as in the Liberty" {texts typical.lib lbd_black_1} $black_paths
foreach {text delay} {
    {posedge CLK => (G : CLK)} 0.160  {negedge CLK => (G : CLK)} 0.220
    {GH => G} 0.110  {PH => G} 0.130  {GL => G} 0.125
    {posedge CLK => (P : CLK)} 0.140  {negedge CLK => (P : CLK)} 0.200
    {PH => P} 0.105  {PL => P} 0.115
} {
    ::test::near "black ($text)" {delays typical.lib lbd_black_1 $text} $delay 1e-9
}
# PH drives both outputs, each with its own delay
::test::equal "PH to G and to P differ" {
    expr {[delays typical.lib lbd_black_1 {PH => G}] != [delays typical.lib lbd_black_1 {PH => P}]}
} 1

puts "interpolating between grid points"
# cell_rise of lbd_fbuf_1 CLK to X at 0.2 ns and 0.014 pF. The point lies a quarter of
# the way from the row 0.1 ns to the row 0.5 ns, and 0.6 of the way from the column
# 0.005 pF to the column 0.02 pF.
#   row 0.1 at 0.014 pF: 0.15 + 0.6 * (0.21 - 0.15) = 0.186
#   row 0.5 at 0.014 pF: 0.28 + 0.6 * (0.35 - 0.28) = 0.322
#   at 0.2 ns:           0.186 + 0.25 * (0.322 - 0.186) = 0.220 ns
::test::near "CLK rise between four entries" {
    delays typical.lib lbd_fbuf_1 {posedge CLK => (X : CLK)} 0.2 0.014
} 0.220 1e-9
# cell_fall of lbd_buf_1 at the same point, from 0.17, 0.23, 0.30 and 0.37.
#   row 0.1: 0.17 + 0.6 * 0.06 = 0.206, row 0.5: 0.30 + 0.6 * 0.07 = 0.342
#   at 0.2 ns: 0.206 + 0.25 * 0.136 = 0.240 ns
::test::near "footless fall between four entries" {
    lindex [delays typical.lib lbd_buf_1 {A => X} 0.2 0.014] 1
} 0.240 1e-9
::test::near "on the last corner" {
    delays typical.lib lbd_fbuf_1 {posedge CLK => (X : CLK)} 0.5 0.02
} 0.350 1e-9
::test::near "on the first corner" {
    delays typical.lib lbd_fbuf_1 {posedge CLK => (X : CLK)} 0.01 0.001
} 0.100 1e-9

puts "points just outside the table"
::test::fails "transition above the table" {paths typical.lib lbd_fbuf_1 0.5001 0.005} \
    "lbd_fbuf_1 CLK to X (rising_edge) at 0.5001 ns and 0.005 pF: input transition 0.5001 is outside the table (0.01 to 0.5)*"
::test::fails "transition below the table" {paths typical.lib lbd_fbuf_1 0.0099 0.005} \
    "lbd_fbuf_1 CLK to X (rising_edge) at 0.0099 ns and 0.005 pF: input transition 0.0099 is outside*"
::test::fails "load above the table" {paths typical.lib lbd_buf_1 0.1 0.0201} \
    "lbd_buf_1 A to X (combinational) at 0.1 ns and 0.0201 pF: output load 0.0201 is outside the table (0.001 to 0.02)*"
::test::fails "load below the table" {paths typical.lib lbd_buf_1 0.1 0.00099} \
    "lbd_buf_1 A to X (combinational) at 0.1 ns and 0.00099 pF: output load 0.00099 is outside*"
::test::fails "load above the table in fF" {paths ps.lib lbd_buf_1 0.1 0.0201} \
    "lbd_buf_1 A to X (combinational_rise) at 0.1 ns and 0.0201 pF: output load 20.1 is outside the table (1.0 to 20.0)*"

puts "tables of one point"
::test::fails "on the point" {paths one_point.lib lbd_buf_1} \
    "lbd_buf_1 A to X (combinational) at 0.1 ns and 0.005 pF: garbled table: input transition index of * has one entry"
::test::fails "transition off the point" {paths one_point.lib lbd_buf_1 0.1001 0.005} \
    "lbd_buf_1 A to X (combinational) at 0.1001 ns and 0.005 pF: input transition 0.1001 is outside the table (0.1 to 0.1)*"
::test::fails "load off the point" {paths one_point.lib lbd_buf_1 0.1 0.00499} \
    "lbd_buf_1 A to X (combinational) at 0.1 ns and 0.00499 pF: garbled table: input transition index of * has one entry"

puts "broken tables"
::test::fails "index in neither table nor template" {paths broken.lib missing_index} \
    "garbled table: no index_2 in cell_fall of missing_index CLK to X (falling_edge) or its template"
::test::fails "garbled value" {paths broken.lib garbled_values} \
    "garbled table: {0.3o} is not a number in cell_fall of garbled_values A to X (combinational)"
::test::fails "row one value short" {paths broken.lib short_row} \
    "garbled table: a row of 2 values against 3 in index_2 of cell_rise of short_row CLK to X (rising_edge)"
::test::fails "state-dependent arc" {paths broken.lib when_arc} \
    "when_arc A to X (combinational) has a when condition*"
::test::fails "three-state enable arc" {paths broken.lib tristate} \
    "tristate EN to Z (three_state_enable) is a timing_type that no Verilog path is written for"
::test::fails "two rise tables for one path" {paths broken.lib twice} \
    "cell_rise given twice for the path (A => X) of twice"
::test::fails "slews without delays" {paths broken.lib slew_only} \
    "slew_only A to X (combinational) has neither cell_rise nor cell_fall*"
::test::fails "output without arcs" {paths broken.lib no_arcs} "no_arcs has no delay arc in *broken.lib"
::test::fails "negative delay" {paths broken.lib negative} \
    "cell_rise of negative A to X (combinational) is -0.12 ns at 0.1 ns and 0.005 pF, not a delay"

puts "missing inputs"
::test::fails "missing Liberty" {::verilog::generate [file join $cases no_such.lib] $scratch lbd_fbuf_1} \
    "no Liberty file *no_such.lib"
::test::fails "missing model" {::verilog::generate $typical $scratch lbd_nocell_1} \
    "no model file *cells/lbd_nocell_1/model.v"
::test::fails "cell not in the Liberty" {::verilog::generate [file join $cases ps.lib] $scratch lbd_fbuf_1} \
    "no cell lbd_fbuf_1 in *ps.lib"
::test::fails "no cells" {::verilog::generate $typical $scratch {}} "no cells given"
set footless_paths [paths typical.lib lbd_buf_1]
::test::fails "model without timescale" {
    ::verilog::model lbd_buf_1 [contents [file join $cases no_timescale.v]] no_timescale.v lib $footless_paths 0.1 0.005
} "no `timescale in no_timescale.v"
::test::fails "model with delays of its own" {
    ::verilog::model lbd_buf_1 [contents [file join $cases has_specify.v]] has_specify.v lib $footless_paths 0.1 0.005
} "has_specify.v already has a specify block"
::test::fails "model of another cell" {
    ::verilog::model lbd_fbuf_1 [contents [file join $cases no_timescale.v]] no_timescale.v lib $footless_paths 0.1 0.005
} "no_timescale.v does not hold exactly one module lbd_fbuf_1"
::test::fails "path to an output the model lacks" {
    set model [file join $root cells lbd_buf_1 model.v]
    ::verilog::model lbd_buf_1 [contents $model] model.v lib {{{A => G} {0.1}}} 0.1 0.005
} "(A => G) of lbd_buf_1 names G, which is not a port of model.v"
::test::fails "path from a pin the model lacks" {
    set model [file join $root cells lbd_buf_1 model.v]
    ::verilog::model lbd_buf_1 [contents $model] model.v lib {{{EN => X} {0.1}}} 0.1 0.005
} "(EN => X) of lbd_buf_1 names EN, which is not a port of model.v"

puts "running the generator"
set folder [file join $scratch verilog]
::test::equal "generator runs" {
    generate $typical $folder lbd_fbuf_1 lbd_buf_1 lbd_black_1
    lsort [glob -tails -directory $folder *]
} {lbd_black_1.v lbd_buf_1.v lbd_fbuf_1.v}
foreach cell {lbd_fbuf_1 lbd_buf_1 lbd_black_1} {
    set output [file join $folder $cell.v]
    ::test::equal "$cell: first line names the generator and sources" {
        lindex [split [contents $output] \n] 0
    } "// Generated by char/verilog.tcl from cells/$cell/model.v and $typical"
    ::test::equal "$cell: the rest is the model with a specify block" {
        set text [contents $output]
        regsub {\A[^\n]*\n} $text {} text
        regsub {    // Take delays [^\n]*\n    specify\n.*?    endspecify\n\n} $text {} text
        expr {$text eq [contents [file join $root cells $cell model.v]]}
    } 1
}
::test::equal "footed specify block" {
    regexp {    specify\n.*?endspecify\n} [contents [file join $folder lbd_fbuf_1.v]] block
    set block
} "    specify
        (posedge CLK => (X : CLK)) = 0.150;
        (negedge CLK => (X : CLK)) = 0.210;
        (A => X) = 0.120;
    endspecify
"
::test::equal "footless specify block" {
    regexp {    specify\n.*?endspecify\n} [contents [file join $folder lbd_buf_1.v]] block
    set block
} "    specify
        (A => X) = (0.090, 0.170);
    endspecify
"
::test::equal "black specify block" {
    regexp {    specify\n.*?endspecify\n} [contents [file join $folder lbd_black_1.v]] block
    set block
} "    specify
        (posedge CLK => (G : CLK)) = 0.160;
        (negedge CLK => (G : CLK)) = 0.220;
        (GH => G) = 0.110;
        (PH => G) = 0.130;
        (GL => G) = 0.125;
        (posedge CLK => (P : CLK)) = 0.140;
        (negedge CLK => (P : CLK)) = 0.200;
        (PH => P) = 0.105;
        (PL => P) = 0.115;
    endspecify
"
::test::fails "no arguments" {generate} "verilog: usage: tclsh char/verilog.tcl LIBERTY OUTDIR CELL..."
::test::fails "cells missing from the command line" {generate $typical $folder} "verilog: usage: *"
::test::fails "failing cell" {generate $typical [file join $scratch partial] lbd_fbuf_1 lbd_nocell_1} \
    "*verilog: no model file *cells/lbd_nocell_1/model.v"
::test::equal "failing cell writes no file" {file exists [file join $scratch partial]} 0

puts "compiling the generated models"
foreach cell {lbd_fbuf_1 lbd_buf_1 lbd_black_1} {
    set output [file join $folder $cell.v]
    set image [file join $scratch $cell.vvp]
    ::test::equal "$cell compiles with iverilog -gspecify" {
        quiet "iverilog" iverilog -gspecify -g2005 -o $image $output
    } ok
    ::test::equal "$cell compiles with power pins" {
        quiet "iverilog" iverilog -gspecify -g2005 -DUSE_POWER_PINS -o $image $output
    } ok
    ::test::equal "$cell reads in yosys" {quiet "yosys" yosys -q -p "read_verilog $output"} ok
    ::test::equal "$cell reads in yosys with power pins" {
        quiet "yosys" yosys -q -p "read_verilog -DUSE_POWER_PINS $output"
    } ok
}

puts "simulating the path delays"
# Each line is the delay in ps from a stimulus to the output change it causes.
set expected {
    footed_clock_rise {1 150}  footed_clock_fall {0 210}  footed_data_rise {1 120}
    footless_data_rise {1 90}  footless_data_fall {x 170}
}
set image [file join $scratch delays.vvp]
set steps {}
::test::equal "delay bench runs" {
    quiet "iverilog" iverilog -gspecify -g2005 -o $image [file join $cases delays.v] \
        [file join $folder lbd_fbuf_1.v] [file join $folder lbd_buf_1.v]
    set output [exec vvp -n $image 2>@1]
    foreach line [split $output \n] {
        if {[string match {*\$finish called at*} $line]} {
            continue
        }
        if {![regexp {^step ([a-z_]+) ([01xz]) ([0-9]+)$} $line -> label value delay]} {
            error "unparsed line from the delay bench: $line"
        }
        dict set steps $label [list $value $delay]
    }
    lsort [dict keys $steps]
} [lsort [dict keys $expected]]
dict for {label value} $expected {
    ::test::equal "delay of $label" {
        if {![dict exists $steps $label]} { error "step $label missing" }
        dict get $steps $label
    } $value
}

puts "simulating the paths of both outputs"
set expected {
    g_clock_rise {1 160}  p_clock_rise {1 140}  g_clock_fall {0 220}  p_clock_fall {0 200}
    g_from_ph {1 130}  p_from_ph {1 105}  g_from_gl {1 125}  p_from_pl {1 115}  g_from_gh {1 110}
}
set image [file join $scratch black_delays.vvp]
set steps {}
::test::equal "black delay bench runs" {
    quiet "iverilog" iverilog -gspecify -g2005 -o $image [file join $cases black_delays.v] \
        [file join $folder lbd_black_1.v]
    set output [exec vvp -n $image 2>@1]
    foreach line [split $output \n] {
        if {[string match {*\$finish called at*} $line]} {
            continue
        }
        if {![regexp {^step ([a-z_]+) ([01xz]) ([0-9]+)$} $line -> label value delay]} {
            error "unparsed line from the black delay bench: $line"
        }
        dict set steps $label [list $value $delay]
    }
    lsort [dict keys $steps]
} [lsort [dict keys $expected]]
dict for {label value} $expected {
    ::test::equal "delay of $label" {
        if {![dict exists $steps $label]} { error "step $label missing" }
        dict get $steps $label
    } $value
}

file delete -force $scratch
::test::finish verilog_delays
