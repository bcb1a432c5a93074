JURA-PROBE voltage-sense channel: read error, misuse with the pad forced, and isolation
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in 0 0 0 0 vsense_in vsen probe_bench
iref0 ref0 0 50u

* channels 1 to 3 busy, as in use, where the chip's other bias currents keep running
iref1 ref1 0 50u
iref2 ref2 0 50u
iref3 ref3 0 50u

* vsen, an internal voltage behind its source resistance
vref ref_v 0 1.2
rsource ref_v vsen 50k

* tester: a 1 Gohm meter, and its force-sense source through the cable, opened while it reads
rmeter pad 0 1g
ccable pad 0 100p
rforce force pad 50
vforce force 0 0

* pins as the controller drives them for a voltage frame: en low, vsense high, sel0 kept
ven en_in 0 0
vpre pre_in 0 0
vsel0 sel0_in 0 {vddl}
vvsense vsense_in 0 {vddl}

.control
set num_threads=1
save v(vdd) v(vddl) v(pad) v(ref_v) i(vref) i(v.xbench.vpin0)

op
let supply = v(vdd)
let logic = v(vddl)
set supply_v = $&supply
set logic_v = $&logic
let top = supply - 0.2
set top_v = $&top
let half = supply / 2
set half_v = $&half

* Each operating point below starts cold, so the figures are kept in shell variables and each
* block counts the points it read.
set points = 0

* read at 0 A through the meter
alter rforce resistance = 1e15
set error = 0
foreach level 0.2 1.2 $top_v
  alter vref dc = $level
  op
  let error_here = 1e3 * abs(v(pad) - v(ref_v))
  let error = max($error, error_here)
  set error = "$&error"
  let points = $points + 1
  set points = "$&points"
end

* the pad forced to 0 V and to vdd while vsen is stiff at either end of its range
alter rforce resistance = 50
alter rsource resistance = 1m
set misuse = 0
foreach level 0.2 $top_v
  alter vref dc = $level
  dc vforce 0 $supply_v $supply_v
  let into = 1e3 * abs(i(vref))
  let misuse = max($misuse, vecmax(into))
  set misuse = "$&misuse"
  if length(into) = 2
    let points = $points + 2
    set points = "$&points"
  end
end

* current mode with channel 0 on, then the port off, the pad from 0 V to vdd
alter vvsense dc = 0
alter ven dc = $logic_v
set isolation = 0
set iin_ua = 0
foreach off 0 1
  if $off = 1
    alter ven dc = 0
    alter vsel0 dc = 0
  end
  foreach level 0.2 $top_v
    alter vref dc = $level
    dc vforce 0 $supply_v $half_v
    let into = 1e9 * abs(i(vref))
    let isolation = max($isolation, vecmax(into))
    set isolation = "$&isolation"
    if length(into) = 3
      let points = $points + 3
      set points = "$&points"
    end
    if $off = 0
      let iin_here = 1e6 * i(v.xbench.vpin0)[1]
      set iin_ua = "$&iin_here"
    end
  end
end

* every point above must have run, or a figure is stale
if $points = 19
  echo "error_mv = $error"
  echo "misuse_ma = $misuse"
  echo "isolation_na = $isolation"
  echo "iin_ua = $iin_ua"
else
  echo "vsense bench: only $points of 19 points ran"
end
.endc

.end
