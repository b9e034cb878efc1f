# Cycle control synthesis onto sky130_fd_sc_hd

if {![info exists ::env(PDK_ROOT)]} {
    error "PDK_ROOT is not set"
}
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/rtl

# Read the kit cells as black boxes, then the design
yosys read_liberty -lib $liberty
yosys read_slang rtl/aurt_ctrl.sv
yosys hierarchy -check -top aurt_ctrl

# Map onto the kit
yosys synth -top aurt_ctrl -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge

# Stop on anything left unmapped or undriven
yosys check -assert -mapped
yosys tee -o $out/aurt_ctrl.stat stat -liberty $liberty

# Write the views
yosys write_json $out/aurt_ctrl.json
yosys write_verilog -noattr -noexpr $out/aurt_ctrl.v
