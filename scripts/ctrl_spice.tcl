yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
set routed $root/build/ctrl/flow/results/ihp-sg13g2/wavdrop_ctrl/base/6_final.v
set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
set blackboxes $root/build/ctrl/sg13g2_stdcell_ports.v
set spice $root/build/ctrl/wavdrop_ctrl_routed.sp

# cells as black boxes with the kit's subcircuit pin order
set channel [open $cells]
set text [read $channel]
close $channel
set verilog [open $blackboxes w]
foreach {line name pins} [regexp -all -inline -line {^\.subckt\s+(\S+)\s+(.*)$} $text] {
  set pins [split [string trim $pins]]
  puts $verilog "(* blackbox *) module $name ([join $pins {, }]);"
  puts $verilog "  inout [join $pins {, }];"
  puts $verilog "endmodule"
}
close $verilog

# routed netlist
# The flow's Verilog leaves out fill and tap cells, which carry no logic.
read_verilog -lib $blackboxes
read_verilog $routed
hierarchy -check -top wavdrop_ctrl

# supplies as the last two ports
add -inout VDD 1 wavdrop_ctrl
add -inout VSS 1 wavdrop_ctrl
foreach cell [tee -q -s result.string select -list wavdrop_ctrl/t:sg13g2_*] {
  set cell [lindex [split $cell /] 1]
  connect -port $cell VDD VDD
  connect -port $cell VSS VSS
}
hierarchy -check -top wavdrop_ctrl

# a subcircuit, which write_spice gives to every module but the top
setattr -mod -unset top wavdrop_ctrl
write_spice -big_endian $spice
