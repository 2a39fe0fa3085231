yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

read_slang rtl/wavdrop_ctrl.sv
hierarchy -check -top wavdrop_ctrl
synth -top wavdrop_ctrl -flatten

# cell mapping
dfflibmap -liberty $liberty
opt_merge
abc -liberty $liberty
opt_clean

# The SPICE netlist can hold no constant or port-to-port connection, so
# constants get tie cells and aliased ports get buffers.
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
insbuf -buf sg13g2_buf_1 A X
opt_clean -purge

tee -o build/ctrl/wavdrop_ctrl_area.txt stat -liberty $liberty
write_verilog -noattr build/ctrl/wavdrop_ctrl_gates.v
write_json build/ctrl/wavdrop_ctrl_gates.json
