# Synthesis of misquad_ctrl onto sky130_fd_sc_hd
# Run from the project root: yosys -c flow/ctrl_synth.tcl

if {[info exists ::env(PDK_ROOT)]} {
    set pdk_root $::env(PDK_ROOT)
} else {
    set pdk_root /opt/pdk
}
set liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out_dir build/ctrl
file mkdir $out_dir

yosys read_liberty -lib $liberty
yosys read_slang rtl/misquad_ctrl.sv
yosys hierarchy -check -top misquad_ctrl

yosys synth -flatten -top misquad_ctrl
yosys opt_clean -purge

# Cells kept out of the mapping have no plain subcircuit in the kit netlist
# (tie cells, extra supply pins, special or untyped devices).
yosys abc -liberty $liberty \
    -dont_use sky130_fd_sc_hd__conb_* \
    -dont_use sky130_fd_sc_hd__lpflow_* \
    -dont_use sky130_fd_sc_hd__mux4_* \
    -dont_use sky130_fd_sc_hd__probe* \
    -dont_use sky130_fd_sc_hd__diode_* \
    -dont_use sky130_fd_sc_hd__macro_* \
    -dont_use sky130_fd_sc_hd__tap* \
    -dont_use sky130_fd_sc_hd__fill_* \
    -dont_use sky130_fd_sc_hd__decap_*
yosys opt_clean -purge

# checks
yosys hierarchy -check -purge_lib -top misquad_ctrl
yosys check -assert -noinit
yosys select -assert-none t:\$*
yosys tee -o $out_dir/misquad_ctrl_stat.txt stat -liberty $liberty

yosys write_json $out_dir/misquad_ctrl.json
yosys write_verilog -noattr -noexpr $out_dir/misquad_ctrl.v
