# worst slacks of the routed design at one Liberty corner, or its route and antenna violations
read_db $::env(RESULTS)/6_final.odb

if {$::env(CHECK) eq "violations"} {
  set drc_file $::env(WORK)/final_drc.rpt
  drt::check_drc -output_file $drc_file
  set markers 0
  set handle [open $drc_file]
  while {[gets $handle line] >= 0} {
    if {[string match "violation type:*" [string trim $line]]} {
      incr markers
    }
  }
  close $handle
  puts "figure drc $markers"
  puts "figure antenna [check_antennas]"
  exit
}

# one corner loaded at a time, so that no clock latency mixes the two
set corner $::env(CHECK)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "figure setup $corner [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold $corner [sta::format_time [sta::worst_slack_cmd min] 4]"
