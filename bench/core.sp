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

* Currents about 1.43 and 1.67 times apart rather than a linear grid: under the signoff's HSPICE
* compatibility most DC points of the extracted core fall back to gmin stepping, and the
* 2100 points of a linear grid took 13.6 minutes a corner.
set sweeps = 0

* high range: 1 uA to 50 uA, out 1.5 V to 2.8 V
set worst = 0
foreach current 1u 1.43u 2.04u 2.92u 4.17u 5.96u 8.52u 12.2u 17.4u 24.9u 35.5u 50u
  alter iin dc = $current
  dc vout 1.5 2.8 0.1
  let ratio = -i(vout) / (10 * i(vsense))
  if length(ratio) = 14
    let worst = max($worst, 100 * vecmax(abs(ratio - 1)))
    set worst = "$&worst"
    let sweeps = $sweeps + 1
    set sweeps = "$&sweeps"
  end
end

* low range: N1b's gate at vss, 50 nA to 5 uA, out 1.5 V to 2.8 V
let vsup = v(vdd)[0]
alter vrange dc = $&vsup
alter vrangeb dc = 0
set worst100 = 0
foreach current 50n 83.4n 139n 232n 387n 646n 1.08u 1.8u 3u 5u
  alter iin dc = $current
  dc vout 1.5 2.8 0.1
  let ratio = -i(vout) / (100 * i(vsense))
  if length(ratio) = 14
    let worst100 = max($worst100, 100 * vecmax(abs(ratio - 1)))
    set worst100 = "$&worst100"
    let sweeps = $sweeps + 1
    set sweeps = "$&sweeps"
  end
end

* The core's own loss in the low range at 50 nA against its gain at 5 uA, out at 2.3 V. With N1a alone
* on the input it holds what N1b's off channels, the gate switches and the junctions on nin take.
alter vout dc = 2.3
dc iin 5u 5u 1u
let gain_5u = -i(vout) / i(vsense)
set gain_5u = "$&gain_5u"
dc iin 50n 50n 1n
let loss100 = 1e9 * (i(vsense) + i(vout) / $gain_5u)

* every sweep must have run in full, or a figure is stale
if $sweeps = 22
  echo "gain_err_pct = $worst"
  echo "gain100_err_pct = $worst100"
  echo "loss100_50n_na = $&loss100"
else
  echo "core bench: only $sweeps of 22 sweeps ran in full"
end
.endc
.end
