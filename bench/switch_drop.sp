JURA-PROBE pad switch alone, drop at 500 uA

vvdd en_h 0 {vdd}
vinner inner 0 1.7
xdut out inner en_h 0 pad_switch
iout out 0 500u

.control
set num_threads=1
op
let drop_v = v(inner) - v(out)
echo "drop_v = $&drop_v"
.endc
.end
