# No clock tree

# CLK must reach the ICG unbuffered, because a tree buffer ahead of it would toggle in sleep. The ICG drives the
# 13 flops itself, as in the synthesised netlist, so both clock nets stay as drawn and the tree step is skipped.
set gclk_net [get_nets -of_objects [get_pins u_icg/GCLK]]
set clk_net [get_nets -of_objects [get_pins u_icg/CLK]]
if { [llength $gclk_net] != 1 || [llength $clk_net] != 1 } {
  error "ldo_seq: the ICG's CLK or GCLK net is missing"
}
set_dont_touch $clk_net
set_dont_touch $gclk_net
proc clock_tree_synthesis { args } {
  puts "ldo_seq: no clock tree; u_icg drives the flops directly"
}
