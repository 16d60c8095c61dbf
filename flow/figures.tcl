# ---------------------------------------------------------------------------
# figures.tcl : slack per corner and power, after the final report
# ---------------------------------------------------------------------------

set path   [file join $::env(REPORTS_DIR) 6_figures.rpt]
set report [open $path w]

# -- worst slack, ns ---------------------------------------------------------
foreach corner {slow fast} {
  puts $report [format "setup  %-5s %14.4f" $corner [sta::worst_slack -max -scene $corner]]
  puts $report [format "hold   %-5s %14.4f" $corner [sta::worst_slack -min -scene $corner]]
}

# -- power at the typical corner, W ------------------------------------------
# OpenSTA propagates its default input activity, so this is an estimate.
array set scene_keys {-scene typ}
set totals [sta::design_power [sta::parse_scene scene_keys]]
puts $report [format "power  %-5s %14.4e" typ [lindex $totals 3]]

close $report
