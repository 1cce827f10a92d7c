# Keep the ICG

# Stop the resizer from swapping the kit ICG for a larger one.
set icg [get_cells -hierarchical u_icg]
if { [llength $icg] != 1 } {
  error "ldo_seq: the ICG u_icg is missing from the synthesised netlist"
}
set_dont_touch $icg
