DRCCM core alone, gain against input current and out voltage in both ranges
* g2 is joined to nin as the precharge block's join is in normal operation,
* and reg is joined to g4 as in the top. range_h and rangeb_h are driven as
* the range shifter drives them.

vvdd vdd 0 {vdd}
vout out 0 2.3
iin 0 feed 1u
vsense feed nin 0
vrange range_h 0 0
vrangeb rangeb_h 0 {vdd}
xcore nin nin x out g4 g4 range_h rangeb_h vdd 0 drccm_core

.control
set num_threads=1

* high range: 1 uA to 50 uA in 1 uA steps, out 1.5 V to 2.8 V
dc iin 1u 50u 1u vout 1.5 2.8 0.1
let ratio = -i(vout) / (10 * i(vsense))
let points = length(ratio)
if points = 700
  let worst = 100 * vecmax(abs(ratio - 1))
  echo "gain_err_pct = $&worst"
else
  echo "sweep ended after $&points of 700 points, no figure"
end

* low range: N1b's gate at vss, 50 nA to 5 uA in 50 nA steps, out 1.5 V to 2.8 V
let vsup = v(vdd)[0]
alter vrange dc = $&vsup
alter vrangeb dc = 0
dc iin 50n 5u 50n vout 1.5 2.8 0.1
let ratio100 = -i(vout) / (100 * i(vsense))
let points100 = length(ratio100)
if points100 = 1400
  let worst100 = 100 * vecmax(abs(ratio100 - 1))
  echo "gain100_err_pct = $&worst100"
else
  echo "sweep ended after $&points100 of 1400 points, no figure"
end

* The core's own loss in the low range at 50 nA against its gain at 5 uA, out at 2.3 V. With N1a alone
* on the input it holds what N1b's off channels, the gate switch and the junctions on nin take.
alter vout dc = 2.3
dc iin 5u 5u 1u
let gain_5u = -i(vout) / i(vsense)
set gain_5u = "$&gain_5u"
dc iin 50n 50n 1n
let loss100 = 1e9 * (i(vsense) + i(vout) / $gain_5u)
echo "loss100_50n_na = $&loss100"
.endc
.end
