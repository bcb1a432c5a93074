JURA-PROBE pad ESD path alone, pad leakage with the port off

* one copy for the DC sweep and one for the slow ramp, pad swept from 0 V to vdd
vvdd vdd 0 {vdd}
vpad_dc pad_dc 0 0
xdc pad_dc inner_dc vdd 0 pad_esd
vpad_ramp pad_ramp 0 pwl(0 0 1 {vdd})
xramp pad_ramp inner_ramp vdd 0 pad_esd

.control
set num_threads=1
save v(vdd) v(pad_dc) i(vpad_dc) i(vpad_ramp)
op
let supply = v(vdd)
set supply_v = $&supply

dc vpad_dc 0 $supply_v 0.05
let dc_end = v(pad_dc)[length(v(pad_dc)) - 1]
let dc_na = 1e9 * vecmax(abs(i(vpad_dc)))
set dc_end_v = $&dc_end
set dc_value = $&dc_na

* A 1 s ramp keeps the junctions' charging current near a picoampere, well under the leakage.
tran 10m 1 0 10m
let stop = time[length(time) - 1]
let tran_na = 1e9 * vecmax(abs(i(vpad_ramp)))

* A sweep or ramp that stopped short prints no figure, so the row fails.
if $dc_end_v < $supply_v - 1e-6
  echo "esd_leakage: DC sweep stopped at $dc_end_v V"
else
  if stop < 0.999
    echo "esd_leakage: ramp stopped at $&stop s"
  else
    compose both values $dc_value $&tran_na
    let leakage_na = vecmax(both)
    echo "dc_na = $dc_value"
    echo "tran_na = $&tran_na"
    echo "leakage_na = $&leakage_na"
  end
end
.endc
.end
