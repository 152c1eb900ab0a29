set top $::env(SEQ_TOP)
set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

yosys read_liberty -lib $liberty
yosys read_slang rtl/hrd_seq_logic.sv rtl/$top.sv
yosys synth -top $top -flatten
yosys dfflibmap -liberty $liberty

# low-power isolation cells and the zero-drive variants have no place on the lo lines
yosys abc -liberty $liberty -dont_use *lpflow* -dont_use *clkinv* -dont_use *_0
yosys opt_clean
yosys stat -liberty $liberty
yosys write_verilog -noattr build/seq/$top.v
yosys write_json build/seq/$top.json
