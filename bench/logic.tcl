# Logic bench and reset test

# Compile and run one testbench in a folder, then pass its one figure line through
proc run_bench {work name files figure} {
    set image [file join $work $name.vvp]
    set log [file join $work $name.log]
    puts "logic: compiling $name"
    if {[catch {exec iverilog -g2012 -o $image {*}$files 2>@1}]} {
        puts stderr "logic: $name does not compile"
        exit 1
    }
    puts "logic: running $name"
    set status [catch {exec vvp -n $image > $log 2>@1}]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[string match "case *" $line]} { puts $line }
    }
    if {$status} {
        puts stderr "logic: $name ended with an error"
        puts stderr [join [lrange [split $text \n] end-10 end] \n]
        exit 1
    }
    set values [regexp -all -inline -line "^$figure = (\[0-9\]+)\$" $text]
    set lines [regexp -all -line "^$figure\\M" $text]
    if {[llength $values] != 2 || $lines != 1} {
        puts stderr "logic: $name printed $lines lines of $figure, [expr {[llength $values] / 2}] of them a count"
        exit 1
    }
    puts "$figure = [lindex $values 1]"
}

if {[info exists argv0] && [file tail $argv0] eq "logic.tcl"} {
    set root [pwd]
    source [file join $root bench measure.tcl]
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        puts stderr "logic: SIGNOFF_DIR is not set"
        exit 1
    }
    set work $env(SIGNOFF_DIR)
    file mkdir $work

    set sources {}
    foreach name {tc_sync tc_regs tc_lock tc_seq tc_fc tc_sar tc_fallback tc_logic} {
        lappend sources [file join $root rtl $name.sv]
    }

    # Run the closed-loop bench, then the reset test
    run_bench $work tc_logic_bench \
        [concat $sources [list [file join $root tb tc_analog_model.sv] [file join $root tb tc_logic_bench.sv]]] \
        failures
    run_bench $work tc_logic_reset_tb [concat $sources [list [file join $root tb tc_logic_reset_tb.sv]]] \
        reset_unknowns
    puts [format "logic_cpu_s = %.1f" [own_children_cpu]]
}
