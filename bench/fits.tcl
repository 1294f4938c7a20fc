# Loop fits bench

set root [pwd]
source [file join $root bench measure.tcl]
source [file join $root bench loop_decks.tcl]
source [file join $root bench cycles.tcl]
source [file join $root model fit_decks.tcl]
source [file join $root model loop_equations.tcl]
source [file join $root model loop_fits.tcl]

# Read the corner
read_corner fits {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_CORNER SIGNOFF_VDD} $root
set corner $env(SIGNOFF_CORNER)
set vdd $env(SIGNOFF_VDD)
set work $env(SIGNOFF_DIR)
set header $env(SIGNOFF_HEADER)
set netlist $env(SIGNOFF_NETLIST)

# Fit the ring, filter, pump and PFD
# The ring is timed only in the bands that the loop sweep reads.
puts "fits: ring, filter, pump and PFD fits at $corner"
start_loop_fits $work $header $netlist $root $vdd 0
set fits [finish_loop_fits $work $header $netlist $vdd 0 $root]
foreach point [dict get $fits pump] {
    lassign $point volts up dn
    puts [format "fits: pump at %.3f V, UP %.3f and DN %.3f of icp_ref" $volts $up $dn]
}

# Judge the loop at every end code
set sweep [loop_sweep $fits fits]
report_sweep $sweep fits
puts [format "fits_cpu_s = %.0f" [finished_runs_cpu]]
