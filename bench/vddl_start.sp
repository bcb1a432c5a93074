JURA-PROBE held off at power-up while vddl is absent
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The control pins follow vddl, so each asks for the port on whenever vddl is there; here vddl is
* held at 0 V while vdd ramps up, and the shifters' latches must start with en_h low. Their start-up
* state is set by mismatch, so this deck also runs over the mismatch samples; the vddl dropout case
* is in the vddl bench, which runs at the corners alone.

* power-up with vddl held at 0 V: en, pre and sel0 asked high, channel 0 at 1 uA
vvdd vdd 0 pwl(0 0 20u {vdd})
vvddl vddl 0 0
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 vddl vddl vddl 0 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
xtester pad force pad_tester
vforce force 0 2.3
iref0 ref0 0 1u

* channels 1 to 3 busy, the most current that could reach the pad while vddl is absent
iref1 ref1 0 50u
iref2 ref2 0 50u
iref3 ref3 0 50u

.control
set num_threads=1
save i(vforce) v(xbench.xdut.en_h) i(v.xbench.vpin0)
tran 20n 60u

let ipad = abs(i(vforce))

* A failed measure keeps the value it had, so every result starts from a value that cannot pass.
let en_h_max_v = -1
let off = -1
let iin = -1
meas tran en_h_max_v max v(xbench.xdut.en_h) from=20u to=60u
meas tran off max ipad from=50u to=60u
meas tran iin avg i(v.xbench.vpin0) from=50u to=60u

if en_h_max_v > -1 & off > -1 & iin > -1
  let off_na = off * 1e9
  echo "en_h_max_v = $&en_h_max_v"
  echo "off_na = $&off_na"
  let iin_ua = 1e6 * iin
  echo "iin_ua = $&iin_ua"
else
  echo "vddl_start: a measure failed"
end
.endc

.end
