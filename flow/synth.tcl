# cabhold_ctrl synthesis

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set output [lindex $argv 0]

# Load the kit cells as black boxes
read_liberty -lib $liberty

# Elaborate the controller
read_slang rtl/cabhold_ctrl.sv
hierarchy -check -top cabhold_ctrl
synth -top cabhold_ctrl -flatten

# Map flops and logic to the kit
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use sg13g2_dlygate*
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge

# Report and write
tee -o [file rootname $output].stat stat -liberty $liberty
check -assert
write_verilog -noattr $output
