* tester and drivers shared by the benches

* Sourced input: a cascoded pfet mirror from its own supply. ref sinks the wanted current,
* and the pin current is read by the caller through its own 0 V source.
* The cascodes sit in their own wells, tied to their sources. With the wells on vsrc, the output
* cascode's drain-to-well current at 4 to 5 V across it reached the pin, and the source gave 16 to
* 23% more than its reference at the ss corners (232 nA for 200 nA at ss_cold). On its own source
* that current comes out of the mirror's branch, and the pin gets the reference within 0.5%.
.subckt input_source out ref vsrc
xpa a a vsrc vsrc sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=2 ad=12 as=24 pd=41.2 ps=82.4
xpc ref ref a a sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=2 ad=12 as=24 pd=41.2 ps=82.4
xpb b a vsrc vsrc sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=2 ad=12 as=24 pd=41.2 ps=82.4
xpd out ref b b sky130_fd_pr__pfet_g5v0d10v5 w=40 l=2 nf=2 ad=12 as=24 pd=41.2 ps=82.4
cpin out 0 0.3p
.ends input_source

* control pin driven by the kit's buffer on vddl
.subckt pin_driver in out vddl
xbuf in 0 0 vddl vddl out sky130_fd_sc_hd__buf_2
.ends pin_driver

* force-sense tester for transients, 50 ohm and 100 pF at the pad
.subckt pad_tester pad force
rcable force pad 50
ccable pad 0 100p
.ends pad_tester

* whole port with its four sourced inputs and seven driven pins; pin currents are read
* as i(v.xbench.vpin0) and so on
.subckt probe_bench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in sel1_in sel2_in sel3_in range_in vsense_in vsen
xsource0 src0 ref0 vsrc input_source
xsource1 src1 ref1 vsrc input_source
xsource2 src2 ref2 vsrc input_source
xsource3 src3 ref3 vsrc input_source
vpin0 src0 iin0 0
vpin1 src1 iin1 0
vpin2 src2 iin2 0
vpin3 src3 iin3 0
xdrive_en en_in en vddl pin_driver
xdrive_pre pre_in pre vddl pin_driver
xdrive_sel0 sel0_in sel0 vddl pin_driver
xdrive_sel1 sel1_in sel1 vddl pin_driver
xdrive_sel2 sel2_in sel2 vddl pin_driver
xdrive_sel3 sel3_in sel3 vddl pin_driver
xdrive_range range_in range vddl pin_driver
xdrive_vsense vsense_in vsense vddl pin_driver
xdut vdd vddl 0 iin0 iin1 iin2 iin3 en pre sel0 sel1 sel2 sel3 range vsense vsen pad jura_probe
.ends probe_bench
