JURA-PROBE operating point of the gate line: gm of N1 and capacitance of nin and g2
.include $ROOT/circuit/jura_probe.spice
.include $ROOT/bench/lib/tester.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.csparam pre_high={vddl}

vvdd vdd 0 {vdd}
vvddl vddl 0 {vddl}
vsrc vsrc 0 5.5
xbench vdd vddl vsrc pad ref0 ref1 ref2 ref3 en_in pre_in sel0_in 0 0 0 0 0 vsen probe_bench
vvsen vsen 0 1.2
vpad pad 0 2.3

iref0 ref0 0 200n

* channels 1 to 3 busy, as in use, where the chip's other bias currents keep running
iref1 ref1 0 50u
iref2 ref2 0 50u
iref3 ref3 0 50u

ven en_in 0 {vddl}
vpre pre_in 0 0
vsel0 sel0_in 0 {vddl}

* ac probe
iprobe_nin 0 xbench.xdut.nin dc 0 ac 0

.control
set num_threads=1

* results, unset until measured
let unset = 1e30
let flat_limit = 0.02
let gm1 = unset
let gm5 = unset
let ipin5 = unset
let ipin1 = unset
let join_closed = unset
let join_open = unset
let cline = unset
let cline_check = unset
let cnin = unset
let cnin_check = unset
let cg2 = unset
let cg2_check = unset

* Every analysis starts from an empty plot list. A failed analysis leaves the last plot current,
* so its vectors would otherwise be read again without an error.

* gm1 at 200 nA, central difference over 1%
destroy all
dc iref0 198n 202n 2n
let ipin = i(v.xbench.vpin0)
let vnin = v(xbench.xdut.nin)
let gm1 = (ipin[2] - ipin[0]) / (vnin[2] - vnin[0])
let ipin1 = ipin[1]
let join_closed = v(xbench.xdut.xprecharge.join)[1] / v(vdd)[1]

* Capacitance is taken from the imaginary part of the admittance. The real part holds gm1 and the
* copier's conductance, which then drop out, and the frequency need not be far above gm/C.

* joined line, pre low
* Read at 1 kHz and 10 kHz. The join switch is a few kohm in series with about 20 pF and starts
* to hide g2 from nin above 100 kHz.
destroy all
alter iprobe_nin acmag=1
ac dec 1 1k 10k
let y = 1 / v(xbench.xdut.nin)
let cap = imag(y) / (2*pi*real(frequency))
let cline = cap[0]
let cline_check = cap[1]

* join open, pre high
alter vpre dc=$&pre_high
destroy all
op
let join_open = v(xbench.xdut.xprecharge.join) / v(vdd)

* nin alone
* Read at 1 kHz and 10 kHz, where N1 settles nin. The copier stays biased and bootstraps its
* own input gate there, and the tail's well capacitance makes nin read lower above 10 MHz.
destroy all
ac dec 1 1k 10k
let y = 1 / v(xbench.xdut.nin)
let cap = imag(y) / (2*pi*real(frequency))
let cnin = cap[0]
let cnin_check = cap[1]

* g2 alone
* g2 is the joined line less nin, both read where they are flat. The drawn line's wiring resistance
* spreads g2's own admittance above about 30 MHz, and below that the copier's output switch shows
* the copier's 8 pF compensation, so g2 driven alone has no flat band to read it in.
let cg2 = cline - cnin
let cg2_check = cline_check - cnin_check

* gm/Id at 5 uA, pre low again
alter iprobe_nin acmag=0
alter vpre dc=0
destroy all
dc iref0 4.95u 5.05u 50n
let ipin = i(v.xbench.vpin0)
let vnin = v(xbench.xdut.nin)
let gm5 = (ipin[2] - ipin[0]) / (vnin[2] - vnin[0])
let ipin5 = ipin[1]

* checks
* An if on a missing vector is false, so every check counts a pass and all must pass.
let passed = 0
let needed = 0
foreach result gm1 gm5 ipin1 ipin5 cline cline_check cnin cnin_check cg2 cg2_check
  let needed = needed + 1
  if $result < unset
    let passed = passed + 1
  else
    echo "error: $result was not measured"
  end
end

let needed = needed + 2
if join_closed > 0.9
  let passed = passed + 1
else
  echo "error: join switch not closed with pre low"
end
if join_open < 0.1
  let passed = passed + 1
else
  echo "error: join switch not open with pre high"
end

let spread_line = abs(cline_check / cline - 1)
let spread_nin = abs(cnin_check / cnin - 1)
let spread_g2 = abs(cg2_check / cg2 - 1)
foreach spread spread_line spread_nin spread_g2
  let needed = needed + 1
  if $spread < flat_limit
    let passed = passed + 1
  else
    echo "error: $spread over the flatness limit"
  end
end

let failed = 1
if passed = needed
  let failed = 0
end

if failed = 0
  let gm1_200n_us = 1e6 * gm1
  let gm_over_id_5u = gm5 / ipin5
  let cnin_pf = 1e12 * cnin
  let cg2_pf = 1e12 * cg2
  let cline_pf = 1e12 * cline
  let tau_200n_us = cline_pf / gm1_200n_us
  echo "gm1_200n_us = $&gm1_200n_us"
  echo "gm_over_id_5u = $&gm_over_id_5u"
  echo "cnin_pf = $&cnin_pf"
  echo "cg2_pf = $&cg2_pf"
  echo "cline_pf = $&cline_pf"
  echo "tau_200n_us = $&tau_200n_us"
  let iin_na = 1e9 * ipin1
  let iin_5u_ua = 1e6 * ipin5
  echo "iin_na = $&iin_na"
  echo "iin_5u_ua = $&iin_5u_ua"
end
.endc
.end
