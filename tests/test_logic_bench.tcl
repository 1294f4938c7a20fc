# Logic bench script tests

package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set script [file join $here .. bench logic.tcl]
set cases [file join $here cases logic_figures]
set work [file join $here .. build test_logic_bench]
file mkdir $work

# Run one case through run_bench in its own tclsh, returning its status and last line
proc bench_case {name figure} {
    global script cases work
    set program "source {$script}; run_bench {$work} $name {[file join $cases $name.sv]} $figure"
    set status [catch {exec tclsh << $program 2>@1} output]
    list [expr {$status ? 1 : 0}] [lindex [split [string trim $output] \n] end]
}

test figure-once {a count printed once passes through} -body {
    bench_case figure_once failures
} -result {0 {failures = 3}}

test figure-missing {a missing figure fails} -body {
    lindex [bench_case figure_missing failures] 0
} -result 1

test figure-twice {a figure printed twice fails} -body {
    lindex [bench_case figure_twice failures] 0
} -result 1

test figure-garbled {a figure that is not a count fails} -body {
    lindex [bench_case figure_garbled failures] 0
} -result 1

test other-figure {a run that prints another figure fails} -body {
    lindex [bench_case figure_once reset_unknowns] 0
} -result 1

test run-fatal {a run that stops with an error fails} -body {
    lindex [bench_case run_fatal failures] 0
} -result 1

test no-compile {a source that does not compile fails} -body {
    lindex [bench_case no_compile failures] 0
} -result 1

cleanupTests
