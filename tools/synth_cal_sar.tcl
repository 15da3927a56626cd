# cal_sar onto sky130_fd_sc_hd, for the gate-level netlist of the powerdown bench
set liberty $::env(LIBERTY)

yosys read_liberty -lib $liberty
yosys read_slang -D SYNTHESIS rtl/cal_sar.sv --top cal_sar
yosys hierarchy -check -top cal_sar
yosys synth -top cal_sar -flatten
yosys dfflibmap -liberty $liberty -dont_use *lpflow*
yosys abc -liberty $liberty -dont_use *lpflow*
yosys opt_clean -purge
yosys hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
yosys splitnets -ports
yosys opt_clean -purge
yosys tee -o $::env(OUT).stat stat -liberty $liberty
yosys write_verilog -noattr -noexpr $::env(OUT)
