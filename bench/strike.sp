JURA-PROBE 2 kV human-body strike on the pad, chip unpowered
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* The kit's diode, resistor and MOS cards are not rated for a strike, so every peak here is an estimate.

* human-body network, 100 pF through 1.5 kohm
* The switch closes over 2 ns, the fast end of the model's rise time, because a fast edge
* lifts vdd furthest before the clamp turns on.
.subckt strike_source pad ret vstart=2000
cstore top ret 100p ic={vstart}
bswitch top mid v = v(top, ret) * (1 - min(time / 2n, 1))
rbody mid pad 1.5k
.ends strike_source

* four chips, vdd left to the chip, vddl and pins at 0 V
vvddl vddl 0 0
xvss_pos vdd_vss_pos vddl 0 pad_vss_pos ref0_vss_pos ref1_vss_pos ref2_vss_pos ref3_vss_pos 0 0 0 0 0 0 0 0 vsen_vss_pos probe_bench
xvss_neg vdd_vss_neg vddl 0 pad_vss_neg ref0_vss_neg ref1_vss_neg ref2_vss_neg ref3_vss_neg 0 0 0 0 0 0 0 0 vsen_vss_neg probe_bench
xvdd_pos vdd_vdd_pos vddl 0 pad_vdd_pos ref0_vdd_pos ref1_vdd_pos ref2_vdd_pos ref3_vdd_pos 0 0 0 0 0 0 0 0 vsen_vdd_pos probe_bench
xvdd_neg vdd_vdd_neg vddl 0 pad_vdd_neg ref0_vdd_neg ref1_vdd_neg ref2_vdd_neg ref3_vdd_neg 0 0 0 0 0 0 0 0 vsen_vdd_neg probe_bench

* reference sinks, 0 A with the chip and vsrc unpowered
iref0_vss_pos ref0_vss_pos 0 0
iref1_vss_pos ref1_vss_pos 0 0
iref2_vss_pos ref2_vss_pos 0 0
iref3_vss_pos ref3_vss_pos 0 0
iref0_vss_neg ref0_vss_neg 0 0
iref1_vss_neg ref1_vss_neg 0 0
iref2_vss_neg ref2_vss_neg 0 0
iref3_vss_neg ref3_vss_neg 0 0
iref0_vdd_pos ref0_vdd_pos 0 0
iref1_vdd_pos ref1_vdd_pos 0 0
iref2_vdd_pos ref2_vdd_pos 0 0
iref3_vdd_pos ref3_vdd_pos 0 0
iref0_vdd_neg ref0_vdd_neg 0 0
iref1_vdd_neg ref1_vdd_neg 0 0
iref2_vdd_neg ref2_vdd_neg 0 0
iref3_vdd_neg ref3_vdd_neg 0 0

* vsen's source, unpowered, as its 50 kohm output resistance to vss
rvsen_vss_pos vsen_vss_pos 0 50k
rvsen_vss_neg vsen_vss_neg 0 50k
rvsen_vdd_pos vsen_vdd_pos 0 50k
rvsen_vdd_neg vsen_vdd_neg 0 50k

* strikes, to vss and to vdd
xstrike_vss_pos pad_vss_pos 0 strike_source vstart=2000
xstrike_vss_neg pad_vss_neg 0 strike_source vstart=-2000
xstrike_vdd_pos pad_vdd_pos vdd_vdd_pos strike_source vstart=2000
xstrike_vdd_neg pad_vdd_neg vdd_vdd_neg strike_source vstart=-2000

.control
set num_threads=1
save v(vdd_vss_pos) v(vdd_vss_neg) v(vdd_vdd_pos) v(vdd_vdd_neg)
save v(xvss_pos.xdut.inner) v(xvss_neg.xdut.inner) v(xvdd_pos.xdut.inner) v(xvdd_neg.xdut.inner)
save v(vsen_vss_pos) v(vsen_vss_neg) v(vsen_vdd_pos) v(vsen_vdd_neg)
tran 50p 1u 0 1n uic

* A transient that stops early would leave peaks from a part of the strike, so no figure is printed then.
let stop = time[length(time) - 1]
if stop < 0.999u
  echo "strike: transient stopped at $&stop s"
else
  let vdd_vss_pos_v = vecmax(abs(v(vdd_vss_pos)))
  let vdd_vss_neg_v = vecmax(abs(v(vdd_vss_neg)))
  let vdd_vdd_pos_v = vecmax(abs(v(vdd_vdd_pos)))
  let vdd_vdd_neg_v = vecmax(abs(v(vdd_vdd_neg)))
  let inner_vss_pos_v = vecmax(abs(v(xvss_pos.xdut.inner)))
  let inner_vss_neg_v = vecmax(abs(v(xvss_neg.xdut.inner)))
  let inner_vdd_pos_v = vecmax(abs(v(xvdd_pos.xdut.inner)))
  let inner_vdd_neg_v = vecmax(abs(v(xvdd_neg.xdut.inner)))
  let vsen_vss_pos_v = vecmax(abs(v(vsen_vss_pos)))
  let vsen_vss_neg_v = vecmax(abs(v(vsen_vss_neg)))
  let vsen_vdd_pos_v = vecmax(abs(v(vsen_vdd_pos)))
  let vsen_vdd_neg_v = vecmax(abs(v(vsen_vdd_neg)))
  compose peaks values $&vdd_vss_pos_v $&vdd_vss_neg_v $&vdd_vdd_pos_v $&vdd_vdd_neg_v $&inner_vss_pos_v $&inner_vss_neg_v $&inner_vdd_pos_v $&inner_vdd_neg_v $&vsen_vss_pos_v $&vsen_vss_neg_v $&vsen_vdd_pos_v $&vsen_vdd_neg_v
  let v_max = vecmax(peaks)
  echo "vdd_vss_pos_v = $&vdd_vss_pos_v"
  echo "vdd_vss_neg_v = $&vdd_vss_neg_v"
  echo "vdd_vdd_pos_v = $&vdd_vdd_pos_v"
  echo "vdd_vdd_neg_v = $&vdd_vdd_neg_v"
  echo "inner_vss_pos_v = $&inner_vss_pos_v"
  echo "inner_vss_neg_v = $&inner_vss_neg_v"
  echo "inner_vdd_pos_v = $&inner_vdd_pos_v"
  echo "inner_vdd_neg_v = $&inner_vdd_neg_v"
  echo "vsen_vss_pos_v = $&vsen_vss_pos_v"
  echo "vsen_vss_neg_v = $&vsen_vss_neg_v"
  echo "vsen_vdd_pos_v = $&vsen_vdd_pos_v"
  echo "vsen_vdd_neg_v = $&vsen_vdd_neg_v"
  echo "v_max = $&v_max"
end
.endc
.end
