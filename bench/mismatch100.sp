JURA-PROBE low range over mismatch: gain at 500 nA and the 50 nA read after the range-ratio calibration
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in 0 0 0 range_in 0 vsen probe_bench
vvsen vsen 0 1.2
vpad pad 0 2.3

iref0 ref0 0 500n

* channels 1 to 3 quiet, where a deselected switch sees the most voltage across it at the 50 nA read
iref1 ref1 0 0
iref2 ref2 0 0
iref3 ref3 0 0

ven en_in 0 {vddl}
vpre pre_in 0 0
vsel0 sel0_in 0 {vddl}
vrange range_in 0 {vddl}

.control
set num_threads=1

* low range at 500 nA and 50 nA
op
let gain = -i(vpad) / i(v.xbench.vpin0)
echo "gain100_500n = $&gain"
let iin_500n_na = 1e9 * i(v.xbench.vpin0)
echo "iin_500n_na = $&iin_500n_na"

alter iref0 dc = 50n
op
let gain = -i(vpad) / i(v.xbench.vpin0)
set gain_50n = "$&gain"
let iin_50n_na = 1e9 * i(v.xbench.vpin0)
echo "iin_50n_na = $&iin_50n_na"

* Calibration: the same channel read in both ranges at 200 nA, the gain-10 read taken as 10 exactly.
* The corrected 50 nA read is Ipad(50 nA) / (10 Ipad100(200 nA) / Ipad10(200 nA)). Of the overlap
* currents 200 nA gives the least scatter, since N1a's offset then counts at nearly its 50 nA weight.
alter iref0 dc = 200n
op
let gain = -i(vpad) / i(v.xbench.vpin0)
set gain_low = "$&gain"
let iin_200n_na = 1e9 * i(v.xbench.vpin0)
echo "iin_200n_na = $&iin_200n_na"
alter vrange dc = 0
op
let gain = -i(vpad) / i(v.xbench.vpin0)
set gain_high = "$&gain"
let error = 100 * ($gain_50n * $gain_high / (10 * $gain_low) - 1)
echo "calibrated_pct = $&error"
.endc
.end
