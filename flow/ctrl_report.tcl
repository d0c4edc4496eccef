# Slack of the routed misquad_ctrl at one library corner, with the 5% derate

proc fail {message} {
  puts stderr "ctrl_report: $message"
  exit 1
}

foreach name {RESULTS LIB_FILE CORNER FIGURES} {
  if {![info exists ::env($name)]} {
    fail "$name is not set"
  }
}
set results $::env(RESULTS)
set corner $::env(CORNER)
foreach file [list $results/6_final.odb $results/6_final.sdc $results/6_final.spef $::env(LIB_FILE)] {
  if {![file readable $file]} {
    fail "cannot read $file"
  }
}

# routed design, one library
read_db $results/6_final.odb
read_liberty $::env(LIB_FILE)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every output must be timed, or a missing path would read as infinite slack.
set endpoints [sta::endpoint_count]
if {$endpoints < 6} {
  fail "only $endpoints timed endpoints at $corner"
}
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    fail "no finite slack at $corner: $slack"
  }
}
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# The qsel pins must reach their NOR2 gates and nothing else.
set block [ord::get_db_block]
set loads {}
foreach port {qsel[0] qsel[1]} {
  set bterm [$block findBTerm $port]
  if {$bterm eq "NULL" || $bterm eq ""} {
    fail "no port $port"
  }
  set iterms [[$bterm getNet] getITerms]
  set names {}
  foreach iterm $iterms {
    set inst [$iterm getInst]
    lappend names "[$inst getName]/[[$iterm getMTerm] getName] ([[$inst getMaster] getName])"
  }
  if {[llength $iterms] != 1
      || ![string match "* (sky130_fd_sc_hd__nor2_*)" [lindex $names 0]]} {
    fail "$port drives [join $names {, }], not a lone NOR2"
  }
  lappend loads "$port drives [join $names {, }]"
}

# figures
set out [open $::env(FIGURES) w]
puts $out "setup_slack_${corner}_ns = [format %.4f $setup]"
puts $out "hold_slack_${corner}_ns = [format %.4f $hold]"
foreach line $loads {
  puts $out "# $line"
}
close $out
