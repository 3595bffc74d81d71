# Wake-up sequencer synthesis

yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# Read the kit cells and the RTL
# The kit cells come in as black boxes, so the clock gate stays one instance.
read_liberty -lib $liberty
read_slang rtl/wake_sequencer.sv --top wake_sequencer
hierarchy -check -top wake_sequencer

# Map to kit cells
synth -top wake_sequencer -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
splitnets
opt_clean -purge

# Check and write
stat -liberty $liberty
check -assert
write_verilog -noattr build/wake_sequencer.v
