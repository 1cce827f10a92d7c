# Gate netlist to Yosys JSON

yosys -import

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set pdk     [env_or PDK_ROOT /opt/pdk]
set netlist [env_or NETLIST build/ldo_seq.v]
set top     [env_or NETLIST_TOP ldo_seq]
set json    [env_or NETLIST_JSON build/ldo_seq.json]

# Kit cells as black boxes with their pin directions, tap, fill and decap cells included
read_verilog -lib $pdk/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v
read_verilog $netlist
hierarchy -check -top $top

# Drop the unused kit modules; the cells keep their pin directions
select -module $top
write_json -selected $json
