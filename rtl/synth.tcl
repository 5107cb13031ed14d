# danpi decimator synthesis

yosys -import

# Read the design
# The Verilog frontend keeps the declared port order, which d_cosim maps by
# position. read_slang wrote the ports reordered.
read_verilog -sv rtl/danpi_decimator.sv
hierarchy -check -top danpi_decimator

# Map to the standard cells
synth -top danpi_decimator -flatten
dfflibmap -liberty $::env(LIBERTY)
abc -liberty $::env(LIBERTY)
opt_clean -purge

# Tie constants
hilomap -singleton -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO
setundef -zero
opt_clean -purge

# Report and write the netlist
stat -liberty $::env(LIBERTY)
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
