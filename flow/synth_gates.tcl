# ------------------------------------------------------------------------------
# synth_gates.tcl  control logic mapped to kit cells for the power bench
# ------------------------------------------------------------------------------
yosys -import
set liberty $::env(LIBERTY)

# The kit's cells as black boxes, for the clock gates that the RTL names
read_liberty -lib $liberty
read_slang -D IMTICK_KIT_CELLS rtl/imtick_control.sv
hierarchy -check -top imtick_control
synth -top imtick_control -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
stat -liberty $liberty
write_json build/logic/imtick_control_gates.json
