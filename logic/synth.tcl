# test_entry on sky130_fd_sc_hd at the typical corner, for the gate-level benches
# usage: yosys -c logic/synth.tcl (OUT defaults to build/logic)
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/logic"}]
file mkdir $out

read_slang logic/test_entry.sv
synth -top test_entry -flatten
dfflibmap -liberty $liberty -dont_use *lpflow* -dont_use *probe*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
opt_clean -purge
tee -o $out/test_entry.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/test_entry.v
write_json $out/test_entry.json
