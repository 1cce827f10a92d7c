# Final netlist of the routed sequencer

# Read the final database
set odb $::env(FLOW_RESULTS)/6_final.odb
if { ![file readable $odb] } {
  puts stderr "handoff: cannot read $odb"
  exit 1
}
read_db $odb
set block [ord::get_db_block]

# Write every placed instance, the physical-only ones included, because
# decap and diode cells add leakage that the shutdown bench must see.
write_verilog $::env(FLOW_NETLIST)

# List the masters that drive nothing (tap, fill, decap, antenna diode)
set physical {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set drives 0
  foreach mterm [$master getMTerms] {
    if { [$mterm getSigType] in {POWER GROUND} } {
      continue
    }
    if { [$mterm getIoType] in {OUTPUT INOUT} } {
      set drives 1
    }
  }
  if { !$drives } {
    dict incr physical [$master getName]
  }
}
set list_file [open $::env(FLOW_PHYSICAL) w]
foreach name [lsort [dict keys $physical]] {
  puts $list_file $name
  puts "handoff: [format %4d [dict get $physical $name]] x $name (physical only)"
}
close $list_file
puts "handoff: final netlist written, [llength [$block getInsts]] instances"
