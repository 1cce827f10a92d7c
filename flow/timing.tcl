# ldo_seq timing at one corner

# Load one corner's Liberty with the routed design and its extracted wires
foreach name {FLOW_CORNER FLOW_LIB FLOW_RESULTS FLOW_SDC} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "timing: $name is not set"
    exit 1
  }
}
set corner $::env(FLOW_CORNER)
set results $::env(FLOW_RESULTS)
foreach file [list $::env(FLOW_LIB) $results/6_final.odb $results/6_final.spef $::env(FLOW_SDC)] {
  if { ![file readable $file] } {
    puts stderr "timing: $corner: cannot read $file"
    exit 1
  }
}
read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# List untimed endpoints and electrical misses for the log
check_setup -verbose
report_check_types -max_slew -max_capacitance -violators

# Report the worst paths, then print the figures
report_checks -path_delay max -group_path_count 1 -digits 3
report_checks -path_delay min -group_path_count 1 -digits 3
foreach {check figure} {max setup min hold} {
  set slack [worst_slack -$check]
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts stderr "timing: $corner: no $figure path is timed"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $figure $corner $slack]
}
