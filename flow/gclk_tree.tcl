# Clock tree on GCLK

# Build the tree only on the ICG's output. CLK must reach the ICG unbuffered,
# because a tree buffer ahead of it would toggle in sleep.
set gclk_net [get_nets -of_objects [get_pins u_icg/GCLK]]
set clk_net [get_nets -of_objects [get_pins u_icg/CLK]]
if { [llength $gclk_net] != 1 || [llength $clk_net] != 1 } {
  error "ldo_seq: the ICG's CLK or GCLK net is missing"
}
set_dont_touch $clk_net
set ::env(CTS_ARGS) [list -sink_clustering_enable -repair_clock_nets \
  -clk_nets [get_full_name $gclk_net]]
puts "ldo_seq: clock tree on [get_full_name $gclk_net] only"
