# JURA-PROBE

JURA-PROBE is an analog current test port for a battery power-management chip on SKY130. A keyed serial controller selects one of four internal bias currents, a 4:1 steering mux routes it through guarded switches, a dynamically regulated cascode current mirror (DRCCM) copies it at a gain of 10, or of 100 in the low range for 50 nA to 5 uA, and a series NMOS switch and an ESD path bring it to a pad. A production tester forces the pad between 1.8 V and 2.8 V and reads the sinking current. The datasheet, with the pins, the modes, the curves and the tester's procedure, is [doc/datasheet.rst](doc/datasheet.rst).

```
               vddl domain (1.8 V)                           vdd domain (3.0 V to 5.5 V)
sclk, cs_n,  +------------+  en  ---> level_shifter --> en_h ------------------------------+
sdi, rst_n ->| test_entry |  pre ---> level_shifter --> pre_h --------------+              |
             |  (keyed)   |  sel0..3 > level_shifter x4 --> sel_h, selb_h   |              |
             |            |  range -> level_shifter --> range_h ------------|--------------|------+
             +------------+                                   |             v              v      v
iin0..3 (sourced) --------------------------------------> steering_mux -nin-> precharge -g2-> drccm_core -out-> pad_switch -inner-> pad_esd --> pad
                                                    guard <----------------- cout (copy of nin)
                                                                                         supply_clamp between vdd and vss
```

## Results

Every row at each corner, the worst value there, from `signoff run signoff/jura_probe.toml` and `signoff run signoff/drccm_core.toml` as `.ci/run` ran them on a clean clone of commit 3c70d3e, whose circuits, benches and model are those of this tree (SIGNOFF PASS for the core, SIGNOFF OPEN for the port with `line_tau_200n` pending, 24.9 minutes for the whole of CI on this 8-core machine, with an empty HOME). The table is written by `doc/datasheet_table.py` from those runs' values, and the datasheet holds the same table. "transistors, extracted core" is the whole circuit on transistors with the drawn DRCCM core extracted with its wiring resistance; "model" compares the Verilog-A model with that transistor path; "RTL and gates" is the controller's testbench and reset test in Icarus; "routed layout" is the controller after the OpenROAD flow.

<!-- rows written by doc/datasheet_table.py -->
| row | limit | tt | ss_cold | fs_cold_hv | ff_hot | from | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_tt | at most 1.5 % | 0.022173 |  |  |  | transistors, extracted core | met |
| function | at most 1.5 % | 0.022173 | 0.029464 | 0.019275 | 0.032957 | transistors, extracted core | met |
| gain_min | at least 9.85 | 9.9993 | 9.997 | 9.999 | 10.001 | transistors, extracted core | met |
| gain_max | at most 10.15 | 10.002 | 10 | 10.002 | 10.003 | transistors, extracted core | met |
| gain_200n_min | at least 9.8 | 10.005 | 10.002 | 10.004 | 10.003 | transistors, extracted core | met |
| gain_200n_max | at most 10.2 | 10.005 | 10.002 | 10.004 | 10.004 | transistors, extracted core | met |
| pad_flatness | at most 0.5 % | 3.1461e-05 | 1.4507e-05 | 2.5078e-05 | 4.6416e-05 | transistors, extracted core | met |
| gain_mismatch | at most 0.005 | 0.0031567 |  |  |  | transistors, extracted core | met |
| pad_leakage | at most 20 nA |  |  |  | 8.2417 | transistors, extracted core | met |
| settling | at most 20 us | 8.034 | 8.082 | 8.027 | 8.049 | transistors, extracted core | met |
| loop_pm_200n | at least 55 deg | 64.43 | 63.41 | 61.13 | 68.56 | transistors, extracted core | met |
| loop_pm_50u | at least 55 deg | 67.31 | 70.52 | 66.67 | 68.13 | transistors, extracted core | met |
| startup | at most 100 us | 36.02 | 35.19 | 38.81 | 33.32 | transistors, extracted core | met |
| supply_current | at most 120 uA | 71.974 |  |  |  | transistors, extracted core | met |
| model_agreement | at most 0.3 % | 0.03035 | 0.02685 | 0.02833 | 0.03217 | model | met |
| model_stretch | at most 0.5 % | 0.03294 | 0.03474 | 0.0313 | 0.07014 | model | met (stretch, gates nothing) |
| logic_bench | at most 0 | 0 |  |  |  | RTL and gates | met |
| logic_reset | at most 0 | 0 |  |  |  | RTL and gates | met |
| flow_violations | at most 0 | 0 |  |  |  | routed layout | met |
| flow_setup_slack | at least 0 ns | 8.0741 |  |  |  | routed layout | met |
| flow_hold_slack | at least 0 ns | 0.1855 |  |  |  | routed layout | met |
| esd_strike | at most 10 V | 5.9473 | 6.0845 | 5.955 | 5.9832 | transistors, extracted core | met |
| gain100_min | at least 98 | 99.935 | 99.895 | 99.918 | 99.551 | transistors, extracted core | met |
| gain100_max | at most 102 | 99.997 | 99.972 | 99.99 | 99.977 | transistors, extracted core | met |
| input_loss100 | at most 0.4 nA | 0.0266 | 0.036174 | 0.028293 | 0.20386 | transistors, extracted core | met |
| gain100_mismatch | at most 0.02 | 0.011533 |  |  |  | transistors, extracted core | met |
| gain100_calibrated | at most 0.7 % | 0.60298 |  |  |  | transistors, extracted core | met |
| settling100 | at most 100 us | 30.03 | 30.05 | 30.02 | 30.04 | transistors, extracted core | met |
| mux_pin_step100 | at most 500 mV | 63.8 | 50.918 | 75.256 | 83.637 | transistors, extracted core | met |
| model_agreement100 | at most 0.3 % | 0.01751 | 0.03751 | 0.02633 | 0.013 | transistors, extracted core | met |
| vsense_error | at most 1 mV | 0.3731 | 0.22593 | 0.42095 | 0.56192 | transistors, extracted core | met |
| vsense_isolation | at most 1 nA |  |  |  | 0.14744 | transistors, extracted core | met |
| vsense_misuse | at most 0.3 mA | 0.18431 | 0.097318 | 0.18829 | 0.21639 | transistors, extracted core | met |
| vsense_mode_change | at most 0.3 mA | 0.16924 | 0.13029 | 0.23794 | 0.14015 | transistors, extracted core | met |
| gain_5u | 9.85 to 10.15 | 10.001 | 9.9992 | 10.001 | 10.002 | transistors, extracted core | met |
| gain_quiet_min | at least 9.85 | 9.9993 | 9.997 | 9.999 | 10.001 | transistors, extracted core | met |
| gain_quiet_max | at most 10.15 | 10.002 | 10 | 10.002 | 10.003 | transistors, extracted core | met |
| gain_quiet_200n_min | at least 9.8 | 10.005 | 10.002 | 10.004 | 10.003 | transistors, extracted core | met |
| gain_quiet_200n_max | at most 10.2 | 10.005 | 10.002 | 10.004 | 10.004 | transistors, extracted core | met |
| input_loss | at most 0.4 nA | 0.077275 | 0.06133 | 0.063675 | 0.028302 | transistors, extracted core | met |
| enable_settling | at most 20 us | 8.031 | 7.986 | 8.027 | 8.053 | transistors, extracted core | met |
| pad_recovery | at most 20 us | 7.129 | 12.4 | 9.547 | 16.6 | transistors, extracted core | met |
| en_h_without_vddl | at most 0.5 V | 2.2235e-05 | 1.7292e-05 | 1.7557e-05 | 3.1297e-05 | transistors, extracted core | met |
| en_h_without_vddl_mismatch | at most 0.5 V | 2.234e-05 |  |  |  | transistors, extracted core | met |
| vddl_dropout | at most 20 nA | 13.483 | 13.746 | 9.7949 | 7.2547 | transistors, extracted core | met |
| mux_pin_step | at most 500 mV | 213.19 | 330.53 | 215.37 | 191.65 | transistors, extracted core | met |
| mux_drop | at most 50 mV | 17.575 | 44.372 | 13.786 | 20.772 | transistors, extracted core | met |
| n1_gm_over_id_5u | at most 19 1/V | 12.055 | 14.371 | 15.022 | 9.4637 | transistors, extracted core | met |
| line_tau_200n | at most 9 us | 7.5525 | 5.291 | 6.0428 | 9.1774 | transistors, extracted core | missed |
| nin_cap_200n | at most 4 pF | 3.3852 | 3.7382 | 3.3183 | 3.4102 | transistors, extracted core | met |
| g2_cap_200n | at most 25 pF | 23.91 | 24.69 | 24.634 | 22.727 | transistors, extracted core | met |
| shifter_idle | at most 1000 nA | 118.54 | 3.2272 | 258.76 | 155.83 | transistors, extracted core | met |
| copier_pm_200n | at least 55 deg | 72.34 | 71.88 | 71.02 | 74.59 | transistors, extracted core | met |
| copier_pm_50u | at least 55 deg | 78.83 | 82.83 | 78.77 | 78.77 | transistors, extracted core | met |
| copier_pm_idle | at least 55 deg | 61.39 | 64.53 | 62.58 | 59.35 | transistors, extracted core | met |
| settling_mismatch | at most 20 us | 15.64 |  |  |  | transistors, extracted core | met |
| pad_recovery_recommit | at most 20 us | 9.032 | 12.39 | 13.14 | 9.088 | transistors, extracted core | met |
| core_gain | at most 1.5 % | 0.018224 | 0.028354 | 0.016696 | 0.053013 | drawn core alone | met |
| core_gain100 | at most 2 % | 0.065328 | 0.099343 | 0.081896 | 0.2692 | drawn core alone | met |
<!-- end of rows -->

The gain bench reads channel 0 twice, with the other three channels at 50 uA and with them quiet (0 A), and the two cases agree to 0.00001 nA of input loss. The stretch row (gain within 0.5% from 50 nA to 70 uA, by the model) is met at every corner. The strike figure is an estimate, because the kit's diode, resistor and MOS cards are not rated for a strike.

The low range (range pin high) reads 50 nA to 5 uA at a gain of 100. Every mirror device is the same two-finger instance of W 7.6 um, L 14 um, so the gain is a count: N1a alone carries the input, and N1b's nine instances have their gates pulled to vss. Its rows are met at every corner (gain 99.55 to 99.997, input loss at most 0.204 nA at ff_hot, settling from a 5 uA to a 50 nA channel 30.0 us with the 30 us pre window, model agreement at most 0.038%). N1a is a single instance, so the low range's gain spreads by 1.15% (sigma over mean at 500 nA, 30 samples), and the datasheet's procedure divides the range ratio out at 200 nA, which leaves a sigma of 0.60% at 50 nA against the 0.7% allowed. The same 30-sample run read 0.65% on the commit before the voltage-sense path was added, whose devices shift the draw, and 0.50% on the core as first drawn, so the calibrated figure sits close to its limit and moves from draw to draw.

The voltage-sense channel (vsense pin high, en low) connects vsen to the pad's inner node through about 24 kohm of res_high_po and a transmission gate, for a tester that reads the pad as a voltmeter at 0 A. The gate and the pad switch are interlocked after the shifters, so that neither closes before the other has opened. Its rows are met at every corner: read error at most 0.56 mV with vsen behind 50 kohm and a 1 Gohm meter, at most 0.15 nA into vsen at ff_hot in current mode or with the port off, at most 0.22 mA into vsen with the pad forced to 0 V or vdd in voltage mode, and a peak of at most 0.24 mA into vsen through a change of mode with the pad still forced at 2.3 V. The strike peaks at 6.1 V with vsen on the path, and the pad leaks 8.24 nA at ff_hot. `make compare` runs the core beside a plain cascode of the same units, whose results are in the datasheet.

A 30-sample mismatch draw scatters by about 13% of sigma from seed to seed, so the larger sizes are judged by longer runs outside CI. `make mismatch300` (300 samples at tt, seed 7) read a gain sigma over mean of 0.315% on the redrawn, extracted core. `make settling_mismatch100` (the settling case over 100 samples at tt, seed 11) took 8.0 to 16.5 us on the redrawn, extracted core, with a join-error sigma of 0.317 mV (0.374 mV on the core before it); that run was made on the circuit of commit 502c8bf, before the voltage-sense path was added. CI's 30 samples now read 8.0 to 13.6 us.

The redrawn core has 121 devices and about 2.6 pF of wiring where the core of ten-finger units had 16 devices and 0.9 pF. Its g2 line carries about 1 pF more, so `line_tau_200n` (the joined line's time constant at 200 nA, a design review bound) reads 9.18 us at ff_hot against 9 us and stands in `signoff/pending` with three attempts, while every settling row is met. Under the signoff's HSPICE compatibility most DC points of the larger extracted core fall back to gmin stepping, so both configurations solve with KLU, the core bench sweeps twelve and ten currents rather than a linear grid, and `make signoff` runs the two configurations side by side.

The key-frame bench (`make frames`, `bench/function_frames.sp`) drives the whole circuit through the synthesised controller on the kit's transistor-level cells: four channel frames at 1, 5, 20 and 50 uA, then a frame with one wrong key bit after which the pad must be off, and last a voltage frame read at 0 A with vsen at 1.2 V behind 50 kohm. It takes 15 to 20 minutes a corner, so it runs outside CI and stands in `signoff/pending`. On this tree it was run at tt only (`signoff sim signoff/frames/frames.toml function_frames --corner tt`, 33 minutes on a loaded machine), and read a worst gain error of 0.073%, 16.7 nA on the pad after the wrong key and a read error of 0.26 mV in the voltage frame. On the core before its redraw it read 0.052% and 12.4 nA at tt. The other three corners were last run on the circuit before the guarded steering and the larger copier, which read 0.049% at ss_cold, 0.062% at fs_cold_hv and 0.049% at ff_hot, and 13.0, 9.3 and 5.9 nA after the wrong key.

`make crossings` runs each block's shortest bench once at the pairings of process, temperature, supply and passives that the specification's ranges allow outside the four corners, and writes its figures and failures to `doc/crossings.rst`. That file was last written on the circuit before the guarded steering and the larger copier, when one vddl bench held both the power-up without vddl and the dropout (now the vddl_start and vddl benches), and the crossings were not run on this tree. On the tree before the core's redraw as identical instances the gain bench was run at all six crossings and the settling, enable and copier benches at four of them (`signoff sim signoff/crossings/crossings.toml BENCH --corner CROSSING`, one run each):

| crossing | input loss | gain, 1 to 50 uA and 200 nA | settling | enable | copier phase margin, worst |
| --- | --- | --- | --- | --- | --- |
| ss_hot_lv | 0.019 nA | 10.001 to 10.003 | 23.89 us (missed) | 21.91 us (missed) | 64.3 deg |
| ff_hot_lv | 0.024 nA | 10.001 to 10.003 | 11.31 us | 20.04 us (missed) | 61.1 deg |
| sf_cold_lv | 0.024 nA | 10.001 to 10.005 | 8.03 us | 9.52 us | 64.95 deg |
| ss_cold_lv_rc_low | 0.025 nA | 10.001 to 10.005 | 8.07 us | 8.07 us | 61.1 deg |
| ff_cold_hv | 0.035 nA | 10.002 to 10.006 | not run | not run | not run |
| ff_hot_hv_rc_high | 0.016 nA | 10.003 to 10.005 | not run | not run | not run |

The three misses come from the larger copier, which is not settled at the end of the pre window on the resistor bias's least current (125 C and 3.0 V). They stand in `signoff/pending`, with the attempts in `doc/failures.rst`. The design review's cases are in `doc/design_review.rst`, and the design failures met so far, with each attempt, in `doc/failures.rst`.

## Use

    make                       # the whole circuit at tt, figures only
    make test                  # pytest, then signoff run on every configuration in signoff/
    make mismatch300           # the 300-sample mismatch run, outside CI
    make settling_mismatch100  # the settling case over 100 samples at tt, seed 11, outside CI
    make compare               # the core against a plain cascode at ss_cold and ff_hot, outside CI
    make crossings             # each block's shortest bench at the crossings, rewrites doc/crossings.rst
    make layout                # draws the DRCCM core into build/gds
    make logic-bench           # the controller's testbench and reset test in Icarus
    make flow                  # the controller through the OpenROAD flow into build/flow

The datasheet's curves are drawn by `python3 doc/plot_datasheet.py` from a whole run of `signoff/jura_probe.toml` and from `make mismatch300`; that script alone needs matplotlib.

## Layout of the project

| folder | content |
| --- | --- |
| circuit/ | one SPICE subcircuit per block, each size with its reason, and the top's xschem symbol `jura_probe.sym`, which netlists as a bare instance line with the pins in the subcircuit's order |
| bench/ | ngspice decks, one per bench |
| model/ | the Verilog-A model, its fit and the model benches of both ranges |
| logic/ | the test-entry controller, its testbench, reset test, synthesis and flow |
| layout/ | the DRCCM core's klayout.db script and its plot |
| measure/ | measurement code used by the benches |
| signoff/ | configurations, the copy of the locked limits, and the pending list |
| tests/ | pytest, own cases, fixtures and planted faults |
| doc/ | datasheet, design review, design failures, crossings |

`signoff` is a required tool. It judges the project, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.
