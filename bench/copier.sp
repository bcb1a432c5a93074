JURA-PROBE copier stability, Tian probe in the follower's feedback
.include $ROOT/bench/lib/tester.spice

* The supply for the controls the deck alters. Read as $&vdd after an ac analysis, vdd is the node's
* small-signal value, 0 V, which left pre_h and preb_h both low in the idle case.
.csparam supply_level={vdd}

vvdd vdd 0 {vdd}
vsrc vsrc 0 5.5
vpad pad 0 2.3

* input through its real mux path, channel 0 selected
xsource source ref vsrc input_source
vpin source src 0
iref ref 0 200n
xmux src 0 0 0 nin cout vdd 0 0 0 0 vdd vdd vdd vdd vdd 0 steering_mux

* pre window open: join open, the copier drives the g2 line through its output switch
xprecharge nin g2 x g4 out cout follow pre_h preb_h vdd 0 vdd 0 precharge
vpre_h pre_h 0 {vdd}
vpreb_h preb_h 0 0
xcore nin g2 x out g4 g4 0 vdd vdd 0 drccm_core
xswitch out inner vdd 0 pad_switch
xesd pad inner vdd 0 pad_esd

* probe: the voltage source's + node is the driven side, and the current enters there
vtian cout follow dc 0 ac 1
itian 0 cout dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach current 200n 50u
  alter iref dc = $current
  alter vtian ac = 1
  alter itian ac = 0
  ac dec 40 100 10g
  let v_re = real(v(cout))
  let v_im = imag(v(cout))
  let i_re = real(i(vtian))
  let i_im = imag(i(vtian))
  wrdata tian_{$current}_1.txt v_re v_im i_re i_im
  alter vtian ac = 0
  alter itian ac = 1
  ac dec 40 100 10g
  let v_re = real(v(cout))
  let v_im = imag(v(cout))
  let i_re = real(i(vtian))
  let i_im = imag(i(vtian))
  wrdata tian_{$current}_2.txt v_re v_im i_re i_im
end

* port on after the window: output switch open, the copier idles on its own output node
alter vpre_h dc = 0
alter vpreb_h dc = $&supply_level
alter iref dc = 200n
alter vtian ac = 1
alter itian ac = 0
ac dec 40 100 10g
let v_re = real(v(cout))
let v_im = imag(v(cout))
let i_re = real(i(vtian))
let i_im = imag(i(vtian))
wrdata tian_idle_1.txt v_re v_im i_re i_im
alter vtian ac = 0
alter itian ac = 1
ac dec 40 100 10g
let v_re = real(v(cout))
let v_im = imag(v(cout))
let i_re = real(i(vtian))
let i_im = imag(i(vtian))
wrdata tian_idle_2.txt v_re v_im i_re i_im

* pin current at each stated current, idle and then with the window open
* Every op opens a plot of its own, so each reading is kept in a shell variable.
op
let iin_here = 1e9 * i(vpin)
set iin_idle = "$&iin_here"
let supply = v(vdd)
alter vpre_h dc = $&supply
alter vpreb_h dc = 0
op
let iin_here = 1e9 * i(vpin)
set iin_200n = "$&iin_here"
alter iref dc = 50u
op
let iin_here = 1e6 * i(vpin)
set iin_50u = "$&iin_here"
echo "iin_idle_na = $iin_idle"
echo "iin_200n_na = $iin_200n"
echo "iin_50u_ua = $iin_50u"
.endc
.end
