# Sequencer synthesis

yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/seq

# Read the kit cells and the RTL
read_liberty -lib $liberty
read_verilog -sv -DSYNTHESIS rtl/anslo_seq.sv

# Map to kit cells
# Low-power isolation and probe cells carry extra supplies, so they are kept out.
synth -top anslo_seq -flatten
dfflibmap -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
opt_clean -purge

# Check and write the netlist
check -assert
tee -o $out/stat.txt stat -liberty $liberty
write_json $out/anslo_seq.json
write_verilog -noattr $out/anslo_seq.v
