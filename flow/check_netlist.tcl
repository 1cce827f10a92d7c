# Clock and outputs of the routed sequencer

# Read the final database
set odb $::env(FLOW_RESULTS)/6_final.odb
if { ![file readable $odb] } {
  puts stderr "check_netlist: cannot read $odb"
  exit 1
}
read_db $odb
set block [ord::get_db_block]
set failures 0
proc fail { message } {
  puts stderr "check_netlist: $message"
  incr ::failures
}

# Find the ICG
set icg [$block findInst u_icg]
if { $icg eq "NULL" } {
  puts stderr "check_netlist: u_icg is not in the final database"
  exit 1
}
set icg_master [[$icg getMaster] getName]
if { $icg_master ne "sky130_fd_sc_hd__dlclkp_1" } {
  fail "u_icg is $icg_master, not sky130_fd_sc_hd__dlclkp_1"
}

# Check that the CLK net reaches the ICG's CLK pin and nothing else
set clk_port [$block findBTerm CLK]
if { $clk_port eq "NULL" || [$clk_port getNet] eq "NULL" } {
  puts stderr "check_netlist: port CLK or its net is missing"
  exit 1
}
set clk_net [$clk_port getNet]
set loads {}
foreach iterm [$clk_net getITerms] {
  lappend loads "[[$iterm getInst] getName]/[[$iterm getMTerm] getName]"
}
if { $loads ne [list u_icg/CLK] } {
  fail "net [$clk_net getName] from CLK reaches {$loads}, not u_icg/CLK alone"
}
if { [llength [$clk_net getBTerms]] != 1 } {
  fail "net [$clk_net getName] from CLK reaches other ports"
}

# Trace each flop's clock pin back through tree buffers to the ICG's GCLK
set gclk_iterm [$icg findITerm GCLK]
set flops 0
foreach inst [$block getInsts] {
  if { $inst eq $icg } {
    continue
  }
  set clock_pin [$inst findITerm CLK]
  if { $clock_pin eq "NULL" } {
    continue
  }
  incr flops
  set pin $clock_pin
  set reached 0
  for { set level 0 } { $level < 8 } { incr level } {
    set net [$pin getNet]
    if { $net eq "NULL" } {
      break
    }
    set driver "NULL"
    foreach iterm [$net getITerms] {
      if { [$iterm isOutputSignal] } {
        set driver $iterm
      }
    }
    if { $driver eq "NULL" } {
      break
    }
    if { $driver eq $gclk_iterm } {
      set reached 1
      break
    }
    set buffer [$driver getInst]
    if { ![string match sky130_fd_sc_hd__clkbuf_* [[$buffer getMaster] getName]] } {
      break
    }
    set pin [$buffer findITerm A]
  }
  if { !$reached } {
    fail "[$inst getName]/CLK is not on the tree from u_icg/GCLK"
  }
}
if { $flops == 0 } {
  fail "no flop found on the clock"
}

# Check that every output is still the Q of a flop
foreach port [$block getBTerms] {
  if { [$port getIoType] ne "OUTPUT" } {
    continue
  }
  set drivers {}
  foreach iterm [[$port getNet] getITerms] {
    if { [$iterm isOutputSignal] } {
      lappend drivers [[$iterm getInst] getMaster]
    }
  }
  if { [llength $drivers] != 1 || ![string match sky130_fd_sc_hd__df* [[lindex $drivers 0] getName]] } {
    fail "output [$port getName] is not driven by a flop alone"
  }
}

if { $failures > 0 } {
  exit 1
}
puts "check_netlist: $odb: CLK -> u_icg/CLK only; $flops flops on the tree from u_icg/GCLK; outputs from flops"
