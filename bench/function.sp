JURA-PROBE whole path, four channels in turn
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in sel1_in sel2_in sel3_in 0 0 vsen probe_bench
vvsen vsen 0 1.2
xtester pad force pad_tester
vforce force 0 2.3

* one channel at a time, each at its own current so that a swapped order shows
iref0 ref0 0 1u
iref1 ref1 0 5u
iref2 ref2 0 20u
iref3 ref3 0 50u

* 40 us a channel from 5 us, pre high for the first 8 us of each, port off at 165 us
ven en_in 0 pwl(0 0 5u 0 5.002u {vddl} 165u {vddl} 165.002u 0)
vpre pre_in 0 pulse(0 {vddl} 5u 2n 2n 8u 40u 4)
vsel0 sel0_in 0 pulse(0 {vddl} 5u 2n 2n 40u 1)
vsel1 sel1_in 0 pulse(0 {vddl} 45u 2n 2n 40u 1)
vsel2 sel2_in 0 pulse(0 {vddl} 85u 2n 2n 40u 1)
vsel3 sel3_in 0 pulse(0 {vddl} 125u 2n 2n 40u 1)

.control
set num_threads=1
save v(pad) i(vforce) i(v.xbench.vpin0) i(v.xbench.vpin1) i(v.xbench.vpin2) i(v.xbench.vpin3)
save v(xbench.iin0) v(xbench.iin1) v(xbench.iin2) v(xbench.iin3) v(xbench.xdut.nin)
tran 20n 185u
let ipad = -i(vforce)

meas tran ipad0 avg ipad from=40u to=44u
meas tran ipad1 avg ipad from=80u to=84u
meas tran ipad2 avg ipad from=120u to=124u
meas tran ipad3 avg ipad from=160u to=164u
meas tran iin0 avg i(v.xbench.vpin0) from=40u to=44u
meas tran iin1 avg i(v.xbench.vpin1) from=80u to=84u
meas tran iin2 avg i(v.xbench.vpin2) from=120u to=124u
meas tran iin3 avg i(v.xbench.vpin3) from=160u to=164u
meas tran ioff avg ipad from=180u to=185u

* pin voltage of each selected channel and its drop to nin
meas tran pin0 avg v(xbench.iin0) from=40u to=44u
meas tran pin1 avg v(xbench.iin1) from=80u to=84u
meas tran pin2 avg v(xbench.iin2) from=120u to=124u
meas tran pin3 avg v(xbench.iin3) from=160u to=164u
meas tran nin3 avg v(xbench.xdut.nin) from=160u to=164u

let err0 = abs(ipad0 / (10 * iin0) - 1)
let err1 = abs(ipad1 / (10 * iin1) - 1)
let err2 = abs(ipad2 / (10 * iin2) - 1)
let err3 = abs(ipad3 / (10 * iin3) - 1)
compose errors values $&err0 $&err1 $&err2 $&err3
let worst = 100 * vecmax(errors)
let off_na = 1e9 * abs(ioff)
echo "ch0: $&ipad0 A for $&iin0 A"
echo "ch1: $&ipad1 A for $&iin1 A"
echo "ch2: $&ipad2 A for $&iin2 A"
echo "ch3: $&ipad3 A for $&iin3 A"
let drop_mv = 1000 * (pin3 - nin3)
echo "pin0_v = $&pin0"
echo "pin1_v = $&pin1"
echo "pin2_v = $&pin2"
echo "pin3_v = $&pin3"
echo "drop_50u_mv = $&drop_mv"
echo "gain_err_pct = $&worst"
echo "off_na = $&off_na"
let iin0_ua = 1e6 * iin0
let iin1_ua = 1e6 * iin1
let iin2_ua = 1e6 * iin2
let iin3_ua = 1e6 * iin3
echo "iin0_ua = $&iin0_ua"
echo "iin1_ua = $&iin1_ua"
echo "iin2_ua = $&iin2_ua"
echo "iin3_ua = $&iin3_ua"
.endc
.end
