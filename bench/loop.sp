JURA-PROBE regulation loop, Tian probe between reg and g4
.include $ROOT/bench/lib/tester.spice

vvdd vdd 0 {vdd}
vsrc vsrc 0 5.5
vpad pad 0 1.8

* input through its real mux path, channel 0 selected
xsource source ref vsrc input_source
vpin source src 0
iref ref 0 200n
xmux src 0 0 0 nin cout vdd 0 0 0 0 vdd vdd vdd vdd vdd 0 steering_mux

* core with the precharge block idle and the pad switch on
xprecharge nin g2 x reg out cout cout 0 vdd vdd 0 vdd 0 precharge
xcore nin g2 x out reg g4 0 vdd vdd 0 drccm_core
xswitch out inner vdd 0 pad_switch
xesd pad inner vdd 0 pad_esd

* probe: the voltage source's + node is the driven side, and the current enters there
vtian reg g4 dc 0 ac 1
itian 0 reg dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach current 200n 50u
  foreach pad 1.8 2.8
    alter iref dc = $current
    alter vpad dc = $pad
    alter vtian ac = 1
    alter itian ac = 0
    ac dec 40 100 10g
    let v_re = real(v(reg))
    let v_im = imag(v(reg))
    let i_re = real(i(vtian))
    let i_im = imag(i(vtian))
    wrdata tian_{$current}_{$pad}_1.txt v_re v_im i_re i_im
    alter vtian ac = 0
    alter itian ac = 1
    ac dec 40 100 10g
    let v_re = real(v(reg))
    let v_im = imag(v(reg))
    let i_re = real(i(vtian))
    let i_im = imag(i(vtian))
    wrdata tian_{$current}_{$pad}_2.txt v_re v_im i_re i_im
  end
end

* pin current at each stated current, pad at both ends of its window
* Every op opens a plot of its own, so each reading is kept in a shell variable.
alter iref dc = 200n
alter vpad dc = 1.8
op
let iin_here = 1e9 * i(vpin)
set iin_200n_low = "$&iin_here"
alter vpad dc = 2.8
op
let iin_here = 1e9 * i(vpin)
set iin_200n_high = "$&iin_here"
alter iref dc = 50u
op
let iin_here = 1e6 * i(vpin)
set iin_50u_high = "$&iin_here"
alter vpad dc = 1.8
op
let iin_here = 1e6 * i(vpin)
set iin_50u_low = "$&iin_here"
echo "iin_200n_low_na = $iin_200n_low"
echo "iin_200n_high_na = $iin_200n_high"
echo "iin_50u_low_ua = $iin_50u_low"
echo "iin_50u_high_ua = $iin_50u_high"
.endc
.end
