# Wake sequencer synthesis onto sky130_fd_sc_hd

yosys -import

proc env_or {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} { return $::env($name) }
    return $default
}

set pdk     [env_or PDK_ROOT /opt/pdk]
set lib     $pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set rtl     [env_or SEQ_RTL rtl/ldo_seq.sv]
set netlist [env_or SEQ_NETLIST build/ldo_seq.v]

# Cells kept out of the mapping
# Probe and lpflow cells carry supply pins (KAPWR, VPWRIN) that this block does not have.
set dont_use {
    *__probe* *__lpflow_* *__dlygate* *__dlymetal* *__clkdlybuf*
    *__sdf* *__sedf* *__edf* *__dlx* *__dlrt* *__dlrb* *__dlclkp* *__sdlclkp*
}
set du_args {}
foreach c $dont_use { lappend du_args -dont_use $c }

# Kit cells as black boxes, so that the ICG instance survives
read_liberty -lib $lib
read_slang --std 1800-2017 $rtl
hierarchy -check -top ldo_seq

synth -top ldo_seq -flatten
opt -purge

# Flops with asynchronous clear and set
dfflibmap -liberty $lib {*}$du_args
opt

abc -liberty $lib {*}$du_args
opt_clean -purge

# Constants onto tie cells
setundef -zero
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# Buffers where a port drives a port
insbuf -buf sky130_fd_sc_hd__buf_1 A X
splitnets -ports
opt_clean -purge

check -assert
hierarchy -check -top ldo_seq
stat -liberty $lib

write_verilog -noattr -noexpr -nodec -defparam $netlist
