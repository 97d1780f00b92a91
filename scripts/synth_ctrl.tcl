set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/logic
file mkdir $out

# READ AND ELABORATE
yosys read_liberty -lib $liberty
yosys read_slang rtl/dh_ctrl.sv --top dh_ctrl
yosys hierarchy -check -top dh_ctrl

# GENERIC SYNTHESIS
yosys synth -top dh_ctrl -flatten

# MAP TO SKY130_FD_SC_HD
yosys dfflibmap -liberty $liberty
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
yosys opt_clean
yosys hilomap -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO

# CLOCK BUFFER
# One buffer drives every flip-flop clock, as the root of the placed block's
# clock tree will. The transistor-level count does not depend on it.
yosys setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__df*/w:CLK =sky130_fd_sc_hd__df*/w:CLK_N
yosys clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A dh_ctrl
yosys opt_clean
yosys rename -enumerate

# CHECKS
yosys check -assert
yosys select -assert-none t:\$*
yosys select -assert-none t:sky130_fd_sc_hd__dfxtp* t:sky130_fd_sc_hd__dfxbp* t:sky130_fd_sc_hd__dfbbn*
yosys stat -liberty $liberty

# OUTPUTS
yosys write_json $out/dh_ctrl_synth.json
yosys write_verilog -noattr $out/dh_ctrl_synth.v
