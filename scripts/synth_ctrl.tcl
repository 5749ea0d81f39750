yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out build/ctrl
# The Icarus benches synthesise into their own run folder.
if {[info exists ::env(CTRL_OUT)]} { set out $::env(CTRL_OUT) }

# READ
read_liberty -lib $liberty
read_verilog -sv rtl/mv_ctrl.sv
hierarchy -check -top mv_ctrl

# MAP
synth -top mv_ctrl -flatten
# The low-power cells carry extra supply pins and stay out of the map.
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *dlygate* -dont_use *dlymetal*
opt_clean
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports
opt_clean
check -assert
stat -liberty $liberty

# WRITE
write_verilog -noattr -noexpr $out/mv_ctrl.v
write_json $out/mv_ctrl.json
