JURA-PROBE precharge block alone, join error after a step from 50 uA to 200 nA
* The core is replaced by stand-ins of its own instance: ten diodes for N1 on nin, and the
* 103 gates of N2 and N5 on g2, with their drains on a copy of the line as x is in regulation.
* out is held inside the pad window and g4 at its level in regulation.

vvdd vdd 0 {vdd}
xdut nin g2 x g4 out cout cout pre_h preb_h en_h en_hb vdd 0 precharge

* input: the 50 uA channel, then the 200 nA channel as pre rises
iin 0 nin pwl(0 50u 20u 50u 20.002u 200n)

* N1 stand-in, high range
xn1 nin nin 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 m=10

* g2 load, N2 and N5
xn2 x g2 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=7.6 l=14 nf=2 ad=1.102 as=1.102 pd=8.18 ps=8.18 m=103
ex x 0 nin 0 1
vout out 0 2.3
vg4 g4 0 2.0

* controls as the vdd-domain shifters give them: pre_h falls in 15 ns, preb_h rises in 2 ns
ven en_h 0 {vdd}
venb en_hb 0 0
vpre pre_h 0 pwl(0 0 20u 0 20.002u {vdd} 28u {vdd} 28.015u 0)
vpreb preb_h 0 pwl(0 {vdd} 20u {vdd} 20.002u 0 28u 0 28.002u {vdd})

.control
set num_threads=1
save nin g2
tran 10n 40u

* g2 against nin as pre falls, and the line's move over the next microsecond
meas tran nin_before find v(nin) at=27.99u
meas tran g2_before find v(g2) at=27.99u
meas tran nin_after find v(nin) at=29u
meas tran nin_start find v(nin) at=19.9u
let join_error_mv = 1000 * (g2_before - nin_before)
let join_step_mv = 1000 * (nin_after - nin_before)
let line_drop_mv = 1000 * (nin_start - nin_before)
print join_error_mv join_step_mv line_drop_mv
.endc
.end
