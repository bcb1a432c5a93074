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

Every row at each corner, the worst value there, from `signoff run signoff/jura_probe.toml` and `signoff run signoff/drccm_core.toml` as `.ci/run` ran them on a clean clone of commit 9368317, whose circuits, benches and model are those of this tree (both SIGNOFF PASS, 22.9 minutes for the whole of CI on this 8-core machine, with an empty HOME). The table is written by `doc/datasheet_table.py` from those runs' values, and the datasheet holds the same table. "transistors, extracted core" is the whole circuit on transistors with the drawn DRCCM core extracted with its wiring resistance; "model" compares the Verilog-A model with that transistor path; "RTL and gates" is the controller's testbench and reset test in Icarus; "routed layout" is the controller after the OpenROAD flow.

<!-- rows written by doc/datasheet_table.py -->
| row | limit | tt | ss_cold | fs_cold_hv | ff_hot | from | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_tt | at most 1.5 % | 0.051387 |  |  |  | transistors, extracted core | met |
| function | at most 1.5 % | 0.051387 | 0.048056 | 0.061984 | 0.052623 | transistors, extracted core | met |
| gain_min | at least 9.85 | 10.002 | 10.001 | 10.002 | 10.003 | transistors, extracted core | met |
| gain_max | at most 10.15 | 10.005 | 10.005 | 10.006 | 10.005 | transistors, extracted core | met |
| gain_200n_min | at least 9.8 | 10.005 | 10.002 | 10.004 | 10.004 | transistors, extracted core | met |
| gain_200n_max | at most 10.2 | 10.005 | 10.002 | 10.004 | 10.005 | transistors, extracted core | met |
| pad_flatness | at most 0.5 % | 2.6629e-05 | 1.1554e-05 | 2.1252e-05 | 4.0042e-05 | transistors, extracted core | met |
| gain_mismatch | at most 0.005 | 0.0036209 |  |  |  | transistors, extracted core | met |
| pad_leakage | at most 20 nA |  |  |  | 8.0797 | transistors, extracted core | met |
| settling | at most 20 us | 8.034 | 8.068 | 8.028 | 8.043 | transistors, extracted core | met |
| loop_pm_200n | at least 55 deg | 71.83 | 70.79 | 69.5 | 74.91 | transistors, extracted core | met |
| loop_pm_50u | at least 55 deg | 72.58 | 75.26 | 72.19 | 73.15 | transistors, extracted core | met |
| startup | at most 100 us | 34.99 | 34.34 | 37.72 | 32.34 | transistors, extracted core | met |
| supply_current | at most 120 uA | 66.572 |  |  |  | transistors, extracted core | met |
| model_agreement | at most 0.3 % | 0.03185 | 0.02293 | 0.02821 | 0.02688 | model | met |
| model_stretch | at most 0.5 % | 0.05988 | 0.05051 | 0.06837 | 0.09632 | model | met (stretch, gates nothing) |
| logic_bench | at most 0 | 0 |  |  |  | RTL and gates | met |
| logic_reset | at most 0 | 0 |  |  |  | RTL and gates | met |
| flow_violations | at most 0 | 0 |  |  |  | routed layout | met |
| flow_setup_slack | at least 0 ns | 8.0577 |  |  |  | routed layout | met |
| flow_hold_slack | at least 0 ns | 0.1858 |  |  |  | routed layout | met |
| gain_5u | 9.85 to 10.15 | 10.002 | 10.002 | 10.003 | 10.004 | transistors, extracted core | met |
| gain_quiet_min | at least 9.85 | 10.002 | 10.001 | 10.002 | 10.003 | transistors, extracted core | met |
| gain_quiet_max | at most 10.15 | 10.005 | 10.005 | 10.006 | 10.005 | transistors, extracted core | met |
| gain_quiet_200n_min | at least 9.8 | 10.005 | 10.002 | 10.004 | 10.004 | transistors, extracted core | met |
| gain_quiet_200n_max | at most 10.2 | 10.005 | 10.002 | 10.004 | 10.005 | transistors, extracted core | met |
| input_loss | at most 0.4 nA | 0.043897 | 0.021091 | 0.02459 | 0.016042 | transistors, extracted core | met |
| enable_settling | at most 20 us | 8.033 | 8.028 | 8.033 | 8.047 | transistors, extracted core | met |
| pad_recovery | at most 20 us | 7.132 | 12.4 | 9.585 | 7.927 | transistors, extracted core | met |
| en_h_without_vddl | at most 0.5 V | 2.7459e-05 | 2.0786e-05 | 2.1324e-05 | 4.4e-05 | transistors, extracted core | met |
| en_h_without_vddl_mismatch | at most 0.5 V | 2.7613e-05 |  |  |  | transistors, extracted core | met |
| vddl_dropout | at most 20 nA | 12.507 | 12.994 | 8.891 | 5.426 | transistors, extracted core | met |
| mux_pin_step | at most 500 mV | 209.34 | 327.76 | 212.97 | 184.57 | transistors, extracted core | met |
| mux_drop | at most 50 mV | 17.548 | 43.493 | 13.767 | 20.758 | transistors, extracted core | met |
| n1_gm_over_id_5u | at most 19 1/V | 12.132 | 14.513 | 15.115 | 9.49 | transistors, extracted core | met |
| line_tau_200n | at most 9 us | 7.2308 | 5.0813 | 5.7841 | 8.8015 | transistors, extracted core | met |
| nin_cap_200n | at most 4 pF | 3.3241 | 3.7754 | 3.2531 | 3.3421 | transistors, extracted core | met |
| g2_cap_200n | at most 25 pF | 23 | 23.751 | 23.715 | 21.849 | transistors, extracted core | met |
| shifter_idle | at most 1000 nA | 118.54 | 3.2272 | 258.76 | 155.83 | transistors, extracted core | met |
| copier_pm_200n | at least 55 deg | 72.68 | 71.92 | 71.18 | 75.11 | transistors, extracted core | met |
| copier_pm_50u | at least 55 deg | 78.5 | 82.34 | 78.49 | 78.42 | transistors, extracted core | met |
| copier_pm_idle | at least 55 deg | 61.51 | 64.57 | 62.67 | 59.49 | transistors, extracted core | met |
| settling_mismatch | at most 20 us | 13.56 |  |  |  | transistors, extracted core | met |
| pad_recovery_recommit | at most 20 us | 9.032 | 12.39 | 13.29 | 9.055 | transistors, extracted core | met |
| esd_strike | at most 10 V | 5.8822 | 6.0691 | 5.9707 | 5.9062 | transistors, extracted core | met |
| core_gain | at most 1.5 % | 0.051185 | 0.047201 | 0.061862 | 0.055004 | drawn core alone | met |
<!-- end of rows -->

The gain bench reads channel 0 twice, with the other three channels at 50 uA and with them quiet (0 A). The two cases agree to 0.00001 nA of input loss, which is 0.044 nA at most (tt), so the stretch row (gain within 0.5% from 50 nA to 70 uA, by the model) is now met at every corner, at most 0.096% at ff_hot. The strike figure is an estimate, because the kit's diode, resistor and MOS cards are not rated for a strike.

A 30-sample mismatch draw scatters by about 13% of sigma from seed to seed, so the larger sizes are judged by longer runs outside CI. `make mismatch300` (300 samples at tt, seed 7) read a gain sigma over mean of 0.323% on the extracted core. `make settling100` (the settling case over 100 samples at tt, seed 11) took 8.0 to 16.5 us, against 8.0 to 13.6 us over CI's 30 samples, with a join-error sigma of 0.374 mV against CI's 0.307 mV. That sigma is over the 0.35 mV that the copier was enlarged for, but the slowest sample keeps 3.5 us to the 20 us limit, where the copier before this one had one sample in a hundred past it. The copier's input pair is bounded by the capacitance it puts on nin (`nin_cap_200n`, 3.78 pF of 4 pF at ss_cold); the attempts are in `doc/failures.rst`.

The key-frame bench (`make frames`, `bench/function_frames.sp`) drives the whole circuit through the synthesised controller on the kit's transistor-level cells: four channel frames at 1, 5, 20 and 50 uA, then a frame with one wrong key bit after which the pad must be off. It takes about 15 minutes a corner, so it runs outside CI and stands in `signoff/pending`. On this tree it read a worst gain error of 0.052% and 12.4 nA on the pad after the wrong key at tt (`signoff sim signoff/frames/frames.toml function_frames --corner tt`, 15.6 minutes). The other three corners were last run on the circuit before the guarded steering and the larger copier, which read 0.049% at ss_cold, 0.062% at fs_cold_hv and 0.049% at ff_hot, and 13.0, 9.3 and 5.9 nA after the wrong key.

`make crossings` runs each block's shortest bench once at the pairings of process, temperature, supply and passives that the specification's ranges allow outside the four corners, and writes its figures and failures to `doc/crossings.rst`. That file was last written on the circuit before the guarded steering and the larger copier. On this tree the gain bench was run at all six crossings and the settling, enable and copier benches at four of them (`signoff sim signoff/crossings/crossings.toml BENCH --corner CROSSING`, one run each):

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
    make crossings             # each block's shortest bench at the crossings, rewrites doc/crossings.rst
    make layout                # draws the DRCCM core into build/gds
    make logic-bench           # the controller's testbench and reset test in Icarus
    make flow                  # the controller through the OpenROAD flow into build/flow

The datasheet's curves are drawn by `python3 doc/plot_datasheet.py` from a whole run of `signoff/jura_probe.toml` and from `make mismatch300`; that script alone needs matplotlib.

## Layout of the project

| folder | content |
| --- | --- |
| circuit/ | one SPICE subcircuit per block, each size with its reason |
| bench/ | ngspice decks, one per bench |
| model/ | the Verilog-A model, its fit and the model benches of both ranges |
| logic/ | the test-entry controller, its testbench, reset test, synthesis and flow |
| layout/ | the DRCCM core's klayout.db script and its plot |
| measure/ | measurement code used by the benches |
| signoff/ | configurations, the copy of the locked limits, and the pending list |
| tests/ | pytest, own cases, fixtures and planted faults |
| doc/ | datasheet, design review, design failures, crossings |

`signoff` is a required tool. It judges the project, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.
