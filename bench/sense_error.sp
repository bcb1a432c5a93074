JURA-PROBE voltage-sense block alone, read error in voltage mode
* The controls are held where the shifters put them for a voltage frame (en low, vsense high), and
* switch_on drives a stand-in for the pad switch's gate.

vvdd vdd 0 {vdd}
xdut inner vsen en_hb vsense_h vsense_hb switch_on vdd 0 voltage_sense

* voltage mode: en_hb at vdd, vsense_h at vdd, vsense_hb low
ven en_hb 0 {vdd}
vvsense vsense_h 0 {vdd}
vvsenseb vsense_hb 0 0

* pad switch stand-in, gate only
xswitch 0 switch_on 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 nf=10 ad=60 as=72 pd=212 ps=254.4

* vsen behind its source resistance, inner read by the tester's meter
vref ref_v 0 1.2
rsource ref_v vsen 50k
rmeter inner 0 1g

.control
set num_threads=1
save v(vdd) v(inner) v(ref_v) v(switch_on)

op
let supply = v(vdd)
let top = supply - 0.2
set top_v = $&top

* Each operating point starts cold, so the figure is kept in a shell variable and the points counted.
set points = 0
set error = 0
set switch_on = 0
foreach level 0.2 1.2 $top_v
  alter vref dc = $level
  op
  let error_here = 1e3 * abs(v(inner) - v(ref_v))
  let error = max($error, error_here)
  set error = "$&error"
  let switch_here = max($switch_on, 1e3 * v(switch_on))
  set switch_on = "$&switch_here"
  let points = $points + 1
  set points = "$&points"
end

if $points = 3
  echo "error_mv = $error"
  echo "switch_on_mv = $switch_on"
else
  echo "sense_error bench: only $points of 3 points ran"
end
.endc

.end
