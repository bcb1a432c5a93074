DRCCM core alone, gain against input current and out voltage
* g2 is joined to nin as the precharge block's join is in normal operation,
* and reg is joined to g4 as in the top.

vvdd vdd 0 {vdd}
vout out 0 2.3
iin 0 feed 1u
vsense feed nin 0
xcore nin nin x out g4 g4 vdd 0 drccm_core

.control
set num_threads=1

* 1 uA to 50 uA in 1 uA steps, out 1.5 V to 2.8 V
dc iin 1u 50u 1u vout 1.5 2.8 0.1
let ratio = -i(vout) / (10 * i(vsense))
let points = length(ratio)
if points = 700
  let worst = 100 * vecmax(abs(ratio - 1))
  echo "gain_err_pct = $&worst"
else
  echo "sweep ended after $&points of 700 points, no figure"
end
.endc
.end
