# Sign-off STA of the routed block: each corner with the kit RC set paired with it
# (UPDUO_CORNER_RC, corner:set), parasitics extracted by OpenRCX with that set's rules.
# Run through ORFS's `run` target (flow/block/block.mk), which supplies the flow's environment
# (CORNERS, <CORNER>_LIB_FILES, PLATFORM_DIR, RESULTS_DIR, ...).  UPDUO_STA_DIR gets:
#   <corner>.spef, <corner>.rpt   parasitics and timing/limit reports of each corner
#   sta_summary.txt               one line per corner: worst setup and hold slack (ns)
#   port_slack.txt                one line per corner and port bit: the worst setup and hold slack
#                                 of the paths from that input / to that output (ns), "none" when
#                                 no path reaches it (every rail must be timed: a missing arc of a
#                                 dual-rail cell leaves its rail without a path)
#   violators.rpt                 limit violators of all corners and check_setup findings
# flow/block/check_sta.py decides pass/fail from these files.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

set out $::env(UPDUO_STA_DIR)
file mkdir $out
set pairs {}
foreach pair $::env(UPDUO_CORNER_RC) {
  lassign [split $pair :] corner rcset
  if { [lsearch -exact $::env(CORNERS) $corner] < 0 } {
    error "sta.tcl: corner '$corner' of UPDUO_CORNER_RC is not in CORNERS ($::env(CORNERS))"
  }
  lappend pairs $corner $rcset
}

define_process_corner -ext_model_index 0 X
foreach {corner rcset} $pairs {
  extract_parasitics -ext_model_file $::env(PLATFORM_DIR)/rcx_$rcset.rules
  write_spef $out/$corner.spef
}
foreach {corner rcset} $pairs {
  read_spef -corner $corner $out/$corner.spef
}

set summary [open $out/sta_summary.txt w]
foreach {corner rcset} $pairs {
  set rpt $out/$corner.rpt
  report_checks -scenes $corner -path_delay max -fields {slew cap} -digits 4 > $rpt
  report_checks -scenes $corner -path_delay min -fields {slew cap} -digits 4 >> $rpt
  report_check_types -scenes $corner -max_slew -max_capacitance -max_fanout -verbose >> $rpt
  set scene [sta::find_scene $corner]
  set setup [sta::format_time [sta::worst_slack_scene $scene max] 4]
  set hold [sta::format_time [sta::worst_slack_scene $scene min] 4]
  puts $summary "corner $corner rc $rcset setup_slack $setup hold_slack $hold"
}
close $summary

set ports [open $out/port_slack.txt w]
foreach {corner rcset} $pairs {
  foreach {dir objs from_to} [list input [all_inputs] -from output [all_outputs] -to] {
    foreach port $objs {
      set slacks {}
      foreach delay {max min} {
        set ends [find_timing_paths $from_to $port -path_delay $delay -scenes $corner]
        if { [llength $ends] == 0 } {
          lappend slacks none
        } else {
          lappend slacks [sta::format_time [[lindex $ends 0] slack] 4]
        }
      }
      lassign $slacks setup hold
      puts $ports "corner $corner port [get_full_name $port] dir $dir setup_slack $setup hold_slack $hold"
    }
  }
}
close $ports
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out/violators.rpt
check_setup -verbose >> $out/violators.rpt
