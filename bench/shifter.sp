shifter: flip delay, idle current and vddl-absent hold of one level_shifter
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* Three copies share one transient, each on its own supplies. The switching copy's buffer has its own vddl
* source, so idd_na counts the shifter alone.

* switching copy
vdd_a vdd_a 0 {vdd}
vddl_a vddl_a 0 {vddl}
vlogic_a logic_a 0 {vddl}
vstim_a stim_a 0 pwl(0 0 2u 0 2.001u {vddl} 10u {vddl} 10.001u 0)
xbuf_a stim_a 0 0 logic_a logic_a in_a sky130_fd_sc_hd__buf_2
xdut_a in_a out_a outb_a vdd_a vddl_a 0 level_shifter
xload_a 0 0 out_a 0 pad_switch
cwire_a out_a 0 80f
xloadb_a 0 outb_a 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.5 as=9 pd=16.2 ps=32.4

* vdd ramp with vddl held at 0 V
vdd_b vdd_b 0 pwl(0 0 20u {vdd})
vddl_b vddl_b 0 0
xbuf_b 0 0 0 vddl_b vddl_b in_b sky130_fd_sc_hd__buf_2
xdut_b in_b out_b outb_b vdd_b vddl_b 0 level_shifter
xload_b 0 0 out_b 0 pad_switch
cwire_b out_b 0 80f
xloadb_b 0 outb_b 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.5 as=9 pd=16.2 ps=32.4

* vddl lost while out is high
vdd_c vdd_c 0 {vdd}
vddl_c vddl_c 0 pwl(0 {vddl} 10u {vddl} 11u 0)
vstim_c stim_c 0 pwl(0 0 1u 0 1.001u {vddl} 10u {vddl} 11u 0)
xbuf_c stim_c 0 0 vddl_c vddl_c in_c sky130_fd_sc_hd__buf_2
xdut_c in_c out_c outb_c vdd_c vddl_c 0 level_shifter
xload_c 0 0 out_c 0 pad_switch
cwire_c out_c 0 80f
xloadb_c 0 outb_c 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=15 l=0.5 nf=2 ad=4.5 as=9 pd=16.2 ps=32.4

.control
set num_threads=1
save in_a out_a out_b out_c vdd_a vddl_a i(vdd_a) i(vddl_a)
tran 2n 31.5u 0 20n

let half_vdd = v(vdd_a)[0] / 2
let half_vddl = v(vddl_a)[0] / 2
let idd = -i(vdd_a) - i(vddl_a)

* A failed measure keeps the value it had, so every result starts from a value that cannot pass.
let rise_s = -1
let fall_s = -1
let idd_a = -1
let vddl0_v = -1
let dropout_v = -1
meas tran rise_s trig v(in_a) val=$&half_vddl rise=1 targ v(out_a) val=$&half_vdd rise=1
meas tran fall_s trig v(in_a) val=$&half_vddl fall=1 targ v(out_a) val=$&half_vdd fall=1
meas tran idd_a avg idd from=6u to=9.5u
meas tran vddl0_v max v(out_b) from=0 to=25u
meas tran dropout_v find v(out_c) at=31u

if rise_s > 0 & fall_s > 0 & idd_a > -1 & vddl0_v > -1 & dropout_v > -1
  let rise_ns = rise_s * 1e9
  let fall_ns = fall_s * 1e9
  let idd_na = idd_a * 1e9
  echo "rise_ns = $&rise_ns"
  echo "fall_ns = $&fall_ns"
  echo "idd_na = $&idd_na"
  echo "vddl0_out_v = $&vddl0_v"
  echo "dropout_out_v = $&dropout_v"
else
  echo "shifter: a measure failed"
end
.endc

.end
