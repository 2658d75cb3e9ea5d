yosys -import

set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set out $::env(SEQUENCER_BUILD)

# READ
read_liberty -lib $liberty
read_verilog -sv rtl/sequencer.sv
hierarchy -check -top sequencer

# GENERIC SYNTHESIS
synth -top sequencer -flatten

# MAP TO KIT CELLS
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
opt_clean -purge
yosys rename -enumerate -pattern cell_% t:*

# CHECK AND WRITE
check -assert
tee -o $out/sequencer_stat.txt stat -liberty $liberty
write_verilog -noattr -noexpr $out/sequencer_mapped.v
write_json $out/sequencer.json
