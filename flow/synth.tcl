yosys -import

set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [lindex $argv 0]
# Cells the flow keeps out as well, so that both netlists draw from one set
set dont_use {}
foreach pattern {*probe* *lpflow*} { lappend dont_use -dont_use $pattern }

# READ
read_liberty -lib $kit
read_verilog -sv rtl/bitco_ctrl.sv rtl/bitco_clock_gate.sv
hierarchy -check -top bitco_ctrl

# CLOCK GATE
# Mapped before synthesis, which would otherwise merge the gate into the logic around it.
techmap -map flow/clock_gate_map.v

# MAPPING
synth -top bitco_ctrl -flatten
dfflibmap -liberty $kit {*}$dont_use
abc -liberty $kit {*}$dont_use
setundef -zero
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
check -assert -mapped

# OUTPUT
tee -o $out/stat.txt stat -liberty $kit
write_verilog -noattr $out/bitco_ctrl.v
write_json $out/bitco_ctrl.json
