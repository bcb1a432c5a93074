JURA-PROBE held off while vddl is absent: power-up without vddl, and vddl lost with the port on
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Two copies share one transient, each on its own supplies. Their control pins follow their own vddl,
* so each pin asks for the port on whenever its vddl is there.

* power-up with vddl held at 0 V: en, pre and sel0 asked high, channel 0 at 1 uA
vvdd_a vdd_a 0 pwl(0 0 20u {vdd})
vvddl_a vddl_a 0 0
vsrc_a vsrc_a 0 5.5
xbench_a vdd_a vddl_a vsrc_a pad_a ref0_a 0 0 0 vddl_a vddl_a vddl_a 0 0 0 0 probe_bench
xtester_a pad_a force_a pad_tester
vforce_a force_a 0 2.3
iref0_a ref0_a 0 1u

* vddl lost with the port on: en and sel0 high, pre low, channel 0 at 50 uA, vddl falls over 30 to 31 us
vvdd_b vdd_b 0 {vdd}
vvddl_b vddl_b 0 pwl(0 {vddl} 30u {vddl} 31u 0)
vsrc_b vsrc_b 0 5.5
xbench_b vdd_b vddl_b vsrc_b pad_b ref0_b 0 0 0 vddl_b 0 vddl_b 0 0 0 0 probe_bench
xtester_b pad_b force_b pad_tester
vforce_b force_b 0 2.3
iref0_b ref0_b 0 50u

.control
set num_threads=1
save i(vforce_a) i(vforce_b) v(xbench_a.xdut.en_h) v(xbench_b.xdut.en_h)
tran 20n 60u

let ipad_a = abs(i(vforce_a))
let ipad_b = -i(vforce_b)
let ipad_b_abs = abs(i(vforce_b))

* A failed measure keeps the value it had, so every result starts from a value that cannot pass.
let en_h_max_v = -1
let off_a = -1
let on_a = -1
let dropout_a = -1
let dropout_en_h_v = -1
meas tran en_h_max_v max v(xbench_a.xdut.en_h) from=20u to=60u
meas tran off_a max ipad_a from=50u to=60u
meas tran on_a avg ipad_b from=26u to=29u
meas tran dropout_a avg ipad_b_abs from=55u to=60u
meas tran dropout_en_h_v find v(xbench_b.xdut.en_h) at=60u

if en_h_max_v > -1 & off_a > -1 & on_a > -1 & dropout_a > -1 & dropout_en_h_v > -1
  let off_na = off_a * 1e9
  let on_ua = on_a * 1e6
  let dropout_na = dropout_a * 1e9
  echo "en_h_max_v = $&en_h_max_v"
  echo "off_na = $&off_na"
  echo "on_ua = $&on_ua"
  echo "dropout_na = $&dropout_na"
  echo "dropout_en_h_v = $&dropout_en_h_v"
else
  echo "vddl: a measure failed"
end
.endc

.end
