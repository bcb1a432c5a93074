JURA-PROBE supply clamp alone, 2 kV human-body strike into vdd and idle current at 5.5 V

* The kit's resistor and MOS cards are not rated for a strike, so the peaks are estimates.

* human-body network, 100 pF through 1.5 kohm, closing over 2 ns while fire is at 1 V
.subckt strike_source pad ret fire vstart=2000
cstore top ret 100p ic={vstart}
bswitch top mid v = v(top, ret) * (1 - v(fire) * min(time / 2n, 1))
rbody mid pad 1.5k
.ends strike_source

vfire fire 0 1

* struck blocks, unpowered
xpos vdd_pos 0 supply_clamp
xneg vdd_neg 0 supply_clamp
xstrike_pos strike_pos 0 fire strike_source vstart=2000
xstrike_neg strike_neg 0 fire strike_source vstart=-2000
vsense_pos strike_pos vdd_pos 0
vsense_neg strike_neg vdd_neg 0

* idle block, vdd ramped to 5.5 V in 20 us as at power-up
xidle vdd_idle 0 supply_clamp
vidle vdd_idle 0 pwl(0 0 20u 5.5 80u 5.5)

.control
set num_threads=1
save v(vdd_pos) v(vdd_neg) i(vsense_pos)
tran 50p 1u 0 1n uic

* A transient that stops early would leave peaks from a part of the strike, so no figure is printed then.
let stop = time[length(time) - 1]
if stop < 0.999u
  echo "clamp: strike transient stopped at $&stop s"
else
  let pos_peak_v = vecmax(abs(v(vdd_pos)))
  let neg_peak_v = vecmax(abs(v(vdd_neg)))
  let strike_peak_a = vecmax(abs(i(vsense_pos)))
  let vdd_peak_v = max(pos_peak_v, neg_peak_v)
  echo "pos_peak_v = $&pos_peak_v"
  echo "neg_peak_v = $&neg_peak_v"
  echo "strike_peak_a = $&strike_peak_a"
  echo "vdd_peak_v = $&vdd_peak_v"
end

* Idle current from a transient, because res_xhigh_po can give a false operating point.
* The strikes are held open for this run.
alter vfire dc = 0
save i(vidle) v(xidle.gate)
tran 20n 80u 0 100n uic
let stop = time[length(time) - 1]
if stop < 79.9u
  echo "clamp: idle transient stopped at $&stop s"
else
  meas tran idle_a avg i(vidle) from=70u to=80u
  meas tran gate_idle_v find v(xidle.gate) at=80u
  let idle_na = -1e9 * idle_a
  echo "idle_na = $&idle_na"
  echo "gate_idle_v = $&gate_idle_v"
end
.endc
.end
