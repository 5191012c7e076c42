# ==============================================================================
# sar_ctrl_synth.tcl     Yosys synthesis of sar_ctrl on sg13g2 stdcells
# ==============================================================================

set liberty $::env(STDCELL_LIBERTY)
set source  $::env(CONTROLLER_RTL)
set out     $::env(GATES_DIR)

# ------------------------------------------------------------------------------
# Elaboration
# ------------------------------------------------------------------------------

yosys read_liberty -lib $liberty
yosys read_slang $source --top sar_ctrl
yosys hierarchy -check -top sar_ctrl

# ------------------------------------------------------------------------------
# Mapping
# ------------------------------------------------------------------------------

yosys synth -top sar_ctrl -flatten
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty
yosys opt_clean
yosys hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
yosys opt_clean -purge

# ------------------------------------------------------------------------------
# Checks and output
# ------------------------------------------------------------------------------

yosys check -assert -mapped
yosys tee -o $out/sar_ctrl_stat.txt stat -liberty $liberty
yosys write_json $out/sar_ctrl_gates.json
yosys write_verilog -noattr $out/sar_ctrl_gates.v
