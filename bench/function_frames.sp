JURA-PROBE whole path through the test-entry controller, four channels in turn and a wrong key
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $ROOT/bench/lib/frames.spice
.include $ROOT/build/logic/test_entry.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en pre sel0 sel1 sel2 sel3 range vsense vsen probe_port
vref ref_v 0 1.2
rsource ref_v vsen 50k
vforce force 0 2.3

* tester: its force-sense source through the cable until it turns to reading at 0 A (a 1 Gohm
* meter) at 200 us, before the voltage frame
ccable pad 0 100p
sforce force pad connect 0 tester_relay
.model tester_relay sw vt=0.9 vh=0.1 ron=50 roff=1e15
vconnect connect 0 pwl(0 1.8 200u 1.8 200.1u 0)
rmeter pad 0 1g

* one channel at a time, each at its own current so that a swapped order shows
iref0 ref0 0 1u
iref1 ref1 0 5u
iref2 ref2 0 20u
iref3 ref3 0 50u

* controller on vddl
xcontrol sclk cs_n sdi rst_n en pre sel0 sel1 sel2 sel3 vsense range vddl 0 test_entry

* serial tester
xdrive_sclk sclk_in sclk vddl pin_driver
xdrive_cs cs_in cs_n vddl pin_driver
xdrive_sdi sdi_in sdi vddl pin_driver
xdrive_rst rst_in rst_n vddl pin_driver
vreset rst_in 0 pwl(0 0 2u 0 2.002u {vddl})
vidle cs_in cs_frame0 {vddl}

* A frame every 40 us from 5 us commits 2.35 us after its start and holds cs_n low for the 8 us
* pre window. Channels 0 to 3 go in with en set, then channel 3 again under a key with bit 8 wrong
* (B62D and B72D), and last a voltage frame (command 88) at 205 us, once the tester reads at 0 A. The
* pad then settles through about 75 kohm into the cable's 100 pF, so it is read 80 us later. The first frame clocks through its whole pre window to show that later clocks
* change nothing. The others stop after one more byte, since the clocked controller and not the
* analog path sets the run time.
.param key = 46637
.param wrong_key = 46893
xframe0 sclk_in sclk_frame1 cs_frame0 cs_frame1 sdi_in sdi_frame1 serial_frame start=5u key={key} command=128 clocks=79 vhigh={vddl}
xframe1 sclk_frame1 sclk_frame2 cs_frame1 cs_frame2 sdi_frame1 sdi_frame2 serial_frame start=45u key={key} command=129 vhigh={vddl}
xframe2 sclk_frame2 sclk_frame3 cs_frame2 cs_frame3 sdi_frame2 sdi_frame3 serial_frame start=85u key={key} command=130 vhigh={vddl}
xframe3 sclk_frame3 sclk_frame4 cs_frame3 cs_frame4 sdi_frame3 sdi_frame4 serial_frame start=125u key={key} command=131 vhigh={vddl}
xframe4 sclk_frame4 sclk_frame5 cs_frame4 cs_frame5 sdi_frame4 sdi_frame5 serial_frame start=165u key={wrong_key} command=131 vhigh={vddl}
xframe5 sclk_frame5 0 cs_frame5 0 sdi_frame5 0 serial_frame start=205u key={key} command=136 vhigh={vddl}

* The kit's cells carry no diffusion or wiring capacitance, so a flop's inner nodes hold charges
* below the default chgtol and escape the timestep control. A long step across a clock edge then
* settles the latches in wrong states and the shift register loses bits. Both tolerances are
* tightened to resolve every edge. KLU and bypass halve the run and leave the figures unchanged.
.options trtol=1 chgtol=1e-15 klu bypass=1

.control
set num_threads=1
save v(pad) i(vforce) i(v.xbench.vpin0) i(v.xbench.vpin1) i(v.xbench.vpin2) i(v.xbench.vpin3)
save v(xbench.iin0) v(xbench.iin1) v(xbench.iin2) v(xbench.iin3) v(xbench.xdut.nin) v(ref_v)
tran 100n 290u
let ipad = -i(vforce)

* results, unset until measured
let unset = 1e30
let ipad0 = unset
let ipad1 = unset
let ipad2 = unset
let ipad3 = unset
let iin0 = unset
let iin1 = unset
let iin2 = unset
let iin3 = unset
let ioff = unset
let pin0 = unset
let pin1 = unset
let pin2 = unset
let pin3 = unset
let nin3 = unset
let vread = unset
let vsen_read = unset

meas tran ipad0 avg ipad from=40u to=44u
meas tran ipad1 avg ipad from=80u to=84u
meas tran ipad2 avg ipad from=120u to=124u
meas tran ipad3 avg ipad from=160u to=164u
meas tran iin0 avg i(v.xbench.vpin0) from=40u to=44u
meas tran iin1 avg i(v.xbench.vpin1) from=80u to=84u
meas tran iin2 avg i(v.xbench.vpin2) from=120u to=124u
meas tran iin3 avg i(v.xbench.vpin3) from=160u to=164u

* pad current 25 to 30 us after the wrong key
meas tran ioff avg ipad from=192.5u to=197.5u

* pin voltage of each selected channel and its drop to nin
meas tran pin0 avg v(xbench.iin0) from=40u to=44u
meas tran pin1 avg v(xbench.iin1) from=80u to=84u
meas tran pin2 avg v(xbench.iin2) from=120u to=124u
meas tran pin3 avg v(xbench.iin3) from=160u to=164u
meas tran nin3 avg v(xbench.xdut.nin) from=160u to=164u

* pad and vsen's source in the voltage frame
meas tran vread avg v(pad) from=285u to=290u
meas tran vsen_read avg v(ref_v) from=285u to=290u

compose measured values $&ipad0 $&ipad1 $&ipad2 $&ipad3 $&iin0 $&iin1 $&iin2 $&iin3 $&ioff $&pin0 $&pin1 $&pin2 $&pin3 $&nin3 $&vread $&vsen_read
* A window past the end of the run reads 0 without an error, so the run must reach its end.
let stop = vecmax(time)
if vecmax(abs(measured)) < unset & stop > 289.9u
  let err0 = abs(ipad0 / (10 * iin0) - 1)
  let err1 = abs(ipad1 / (10 * iin1) - 1)
  let err2 = abs(ipad2 / (10 * iin2) - 1)
  let err3 = abs(ipad3 / (10 * iin3) - 1)
  compose errors values $&err0 $&err1 $&err2 $&err3
  let worst = 100 * vecmax(errors)
  let off_na = 1e9 * abs(ioff)
  let drop_mv = 1000 * (pin3 - nin3)
  echo "ch0: $&ipad0 A for $&iin0 A"
  echo "ch1: $&ipad1 A for $&iin1 A"
  echo "ch2: $&ipad2 A for $&iin2 A"
  echo "ch3: $&ipad3 A for $&iin3 A"
  echo "pin0_v = $&pin0"
  echo "pin1_v = $&pin1"
  echo "pin2_v = $&pin2"
  echo "pin3_v = $&pin3"
  echo "drop_50u_mv = $&drop_mv"
  echo "gain_err_pct = $&worst"
  echo "off_na = $&off_na"
  let vframe_error_mv = 1000 * abs(vread - vsen_read)
  echo "vframe_error_mv = $&vframe_error_mv"
else
  echo "function: a measure failed"
end
.endc
.end
