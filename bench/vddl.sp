JURA-PROBE held off when vddl is lost with the port on
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The control pins follow vddl, so each asks for the port on whenever vddl is there. The power-up
* without vddl is in the vddl_start bench.

* vddl lost with the port on: en and sel0 high, pre low, channel 0 at 50 uA, vddl falls over 30 to 31 us
vvdd vdd 0 {vdd}
vvddl vddl 0 pwl(0 {vddl} 30u {vddl} 31u 0)
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 vddl 0 vddl 0 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
xtester pad force pad_tester
vforce force 0 2.3
iref0 ref0 0 50u

* channels 1 to 3 busy, the most current that could reach the pad once vddl is lost
iref1 ref1 0 50u
iref2 ref2 0 50u
iref3 ref3 0 50u

.control
set num_threads=1
save i(vforce) v(xbench.xdut.en_h) i(v.xbench.vpin0)
tran 20n 60u

let ipad = -i(vforce)
let ipad_abs = abs(i(vforce))

* A failed measure keeps the value it had, so every result starts from a value that cannot pass.
let on = -1
let dropout = -1
let dropout_en_h_v = -1
let iin = -1
meas tran on avg ipad from=26u to=29u
meas tran dropout avg ipad_abs from=55u to=60u
meas tran dropout_en_h_v find v(xbench.xdut.en_h) at=60u
meas tran iin avg i(v.xbench.vpin0) from=26u to=29u

if on > -1 & dropout > -1 & dropout_en_h_v > -1 & iin > -1
  let on_ua = on * 1e6
  let dropout_na = dropout * 1e9
  echo "on_ua = $&on_ua"
  echo "dropout_na = $&dropout_na"
  echo "dropout_en_h_v = $&dropout_en_h_v"
  let iin_ua = 1e6 * iin
  echo "iin_ua = $&iin_ua"
else
  echo "vddl: a measure failed"
end
.endc

.end
