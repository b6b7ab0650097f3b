# control synthesis
set liberty $::env(LIBERTY)
set out $::env(OUT)

yosys read_slang rtl/control.sv
yosys hierarchy -check -top control
yosys synth -top control -flatten
yosys dfflibmap -liberty $liberty
# The power-gating cells (lpflow) need their own rails, so they stay out of the mapping.
yosys abc -liberty $liberty -dont_use *lpflow*
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys opt_clean -purge
yosys stat -liberty $liberty
yosys write_verilog -noattr $out
