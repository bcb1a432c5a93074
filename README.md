# JURA-PROBE

JURA-PROBE is an analog current test port for a battery power-management chip on SKY130. A keyed serial controller selects one of four internal bias currents, a 4:1 steering mux routes it through guarded switches, a dynamically regulated cascode current mirror (DRCCM) copies it at a gain of 10, and a series NMOS switch and an ESD path bring it to a pad. A production tester forces the pad between 1.8 V and 2.8 V and reads the sinking current. The datasheet, with the pins, the modes, the curves and the tester's procedure, is [doc/datasheet.rst](doc/datasheet.rst).

```
               vddl domain (1.8 V)                           vdd domain (3.0 V to 5.5 V)
sclk, cs_n,  +------------+  en  ---> level_shifter --> en_h ------------------------------+
sdi, rst_n ->| test_entry |  pre ---> level_shifter --> pre_h --------------+              |
             |  (keyed)   |  sel0..3 > level_shifter x4 --> sel_h, selb_h   |              |
             +------------+                                   |             v              v
iin0..3 (sourced) --------------------------------------> steering_mux -nin-> precharge -g2-> drccm_core -out-> pad_switch -inner-> pad_esd --> pad
                                                    guard <----------------- cout (copy of nin)
                                                                                         supply_clamp between vdd and vss
```

## Results

Every row at each corner, the worst value there, from `signoff run signoff/jura_probe.toml` and `signoff run signoff/drccm_core.toml` as `.ci/run` ran them on a clean clone of commit 9ec1611, whose circuits, benches and model are those of this tree (both SIGNOFF PASS, 28.7 minutes for the whole of CI on this 8-core machine). The table is written by `doc/datasheet_table.py` from those runs' values, and the datasheet holds the same table. "transistors, extracted core" is the whole circuit on transistors with the drawn DRCCM core extracted with its wiring resistance; "model" compares the Verilog-A model with that transistor path; "RTL and gates" is the controller's testbench and reset test in Icarus; "routed layout" is the controller after the OpenROAD flow.

<!-- rows written by doc/datasheet_table.py -->
| row | limit | tt | ss_cold | fs_cold_hv | ff_hot | from | status |
| --- | --- | --- | --- | --- | --- | --- | --- |
| function_tt | at most 1.5 % | 0.051387 |  |  |  | transistors, extracted core | met |
| function | at most 1.5 % | 0.051387 | 0.048097 | 0.062004 | 0.050944 | transistors, extracted core | met |
| gain_min | at least 9.85 | 10.002 | 10.001 | 10.002 | 9.993 | transistors, extracted core | met |
| gain_max | at most 10.15 | 10.005 | 10.005 | 10.006 | 10.005 | transistors, extracted core | met |
| gain_200n_min | at least 9.8 | 10.005 | 10.002 | 10.004 | 9.9523 | transistors, extracted core | met |
| gain_200n_max | at most 10.2 | 10.005 | 10.002 | 10.004 | 9.9526 | transistors, extracted core | met |
| pad_flatness | at most 0.5 % | 2.6637e-05 | 1.1607e-05 | 2.1263e-05 | 4.0088e-05 | transistors, extracted core | met |
| gain_mismatch | at most 0.005 | 0.003162 |  |  |  | transistors, extracted core | met |
| pad_leakage | at most 20 nA |  |  |  | 8.0797 | transistors, extracted core | met |
| settling | at most 20 us | 8.031 | 8.065 | 8.027 | 8.723 | transistors, extracted core | met |
| loop_pm_200n | at least 55 deg | 71.9 | 70.9 | 69.58 | 74.96 | transistors, extracted core | met |
| loop_pm_50u | at least 55 deg | 72.62 | 75.28 | 72.23 | 73.2 | transistors, extracted core | met |
| startup | at most 100 us | 35.97 | 34.86 | 38.86 | 33.92 | transistors, extracted core | met |
| supply_current | at most 120 uA | 66.712 |  |  |  | transistors, extracted core | met |
| model_agreement | at most 0.3 % | 0.0209 | 0.01839 | 0.01975 | 0.01458 | model | met |
| model_stretch | at most 0.5 % | 0.05998 | 0.05133 | 0.06754 | 1.9823 | model | missed (stretch, gates nothing) |
| logic_bench | at most 0 | 0 |  |  |  | RTL and gates | met |
| logic_reset | at most 0 | 0 |  |  |  | RTL and gates | met |
| flow_violations | at most 0 | 0 |  |  |  | routed layout | met |
| flow_setup_slack | at least 0 ns | 8.0577 |  |  |  | routed layout | met |
| flow_hold_slack | at least 0 ns | 0.1858 |  |  |  | routed layout | met |
| gain_5u | 9.85 to 10.15 | 10.002 | 10.002 | 10.003 | 10.001 | transistors, extracted core | met |
| enable_settling | at most 20 us | 8.033 | 15.11 | 8.027 | 8.809 | transistors, extracted core | met |
| pad_recovery | at most 20 us | 7.134 | 12.4 | 9.549 | 6.214 | transistors, extracted core | met |
| en_h_without_vddl | at most 0.5 V | 2.5756e-05 | 1.9274e-05 | 1.9996e-05 | 4.1669e-05 | transistors, extracted core | met |
| en_h_without_vddl_mismatch | at most 0.5 V | 2.5909e-05 |  |  |  | transistors, extracted core | met |
| vddl_dropout | at most 20 nA | 12.515 | 12.991 | 8.8946 | 5.4411 | transistors, extracted core | met |
| mux_pin_step | at most 500 mV | 271.7 | 361.77 | 256.25 | 277.89 | transistors, extracted core | met |
| mux_drop | at most 50 mV | 7.0042 | 16.878 | 5.4793 | 8.3053 | transistors, extracted core | met |
| n1_gm_over_id_5u | at most 19 1/V | 12.132 | 14.512 | 15.115 | 9.4886 | transistors, extracted core | met |
| line_tau_200n | at most 9 us | 6.8724 | 4.7608 | 5.5237 | 8.4191 | transistors, extracted core | met |
| nin_cap_200n | at most 4 pF | 2.0187 | 2.0395 | 2.0389 | 2.1286 | transistors, extracted core | met |
| g2_cap_200n | at most 25 pF | 23 | 23.751 | 23.715 | 21.845 | transistors, extracted core | met |
| shifter_idle | at most 1000 nA | 118.54 | 3.2272 | 258.76 | 155.83 | transistors, extracted core | met |
| copier_pm_200n | at least 55 deg | 71.74 | 73.15 | 71.28 | 75 | transistors, extracted core | met |
| copier_pm_50u | at least 55 deg | 82.41 | 85.3 | 82.16 | 82.85 | transistors, extracted core | met |
| copier_pm_idle | at least 55 deg | 62 | 63.59 | 63.15 | 61.49 | transistors, extracted core | met |
| settling_mismatch | at most 20 us | 19.65 |  |  |  | transistors, extracted core | met |
| pad_recovery_recommit | at most 20 us | 9.032 | 12.39 | 14.34 | 9.126 | transistors, extracted core | met |
| esd_strike | at most 10 V | 5.8807 | 6.1303 | 6.0064 | 6.0167 | transistors, extracted core | met |
| core_gain | at most 1.5 % | 0.051185 | 0.047201 | 0.061862 | 0.055004 | drawn core alone | met |
<!-- end of rows -->

The stretch row (gain within 0.5% from 50 nA to 70 uA, by the model) is missed at ff_hot: at 125 C the on-state leakage of about 10 nA is 2% of the pad current at 50 nA. It gates nothing. settling_mismatch is met with little margin, since the copier's random offset sets the slowest samples. The strike figure is an estimate, because the kit's diode, resistor and MOS cards are not rated for a strike.

A 30-sample mismatch draw scatters by about 13% of sigma from seed to seed, so the unit area is judged by a longer run. `make mismatch300` (300 samples at tt, seed 7) read a gain sigma over mean of 0.339% on the extracted core.

The key-frame bench (`make frames`, `bench/function_frames.sp`) drives the whole circuit through the synthesised controller on the kit's transistor-level cells: four channel frames at 1, 5, 20 and 50 uA, then a frame with one wrong key bit after which the pad must be off. It takes about 15 minutes a corner, so it runs outside CI and stands in `signoff/pending`. With the tolerances that resolve the cells' inner nodes (trtol 1, chgtol 1e-15) it read a worst gain error of 0.051% at tt, 0.049% at ss_cold, 0.062% at fs_cold_hv and 0.049% at ff_hot, and 12.5, 13.0, 9.3 and 5.9 nA on the pad after the wrong key (`signoff sim signoff/frames/frames.toml function_frames --corner CORNER`).

`make crossings` runs each block's shortest bench once at the pairings of process, temperature, supply and passives that the specification's ranges allow outside the four corners; its figures and failures are in `doc/crossings.rst`. The design review's cases are in `doc/design_review.rst`, and the design failures met so far, with each attempt, in `doc/failures.rst`.

## Use

    make                # the whole circuit at tt, figures only
    make test           # pytest, then signoff run on every configuration in signoff/
    make mismatch300    # the 300-sample mismatch run, outside CI
    make settling100    # the settling case over 100 samples at tt, seed 11, outside CI
    make crossings      # each block's shortest bench at the crossings, rewrites doc/crossings.rst
    make layout         # draws the DRCCM core into build/gds
    make logic-bench    # the controller's testbench and reset test in Icarus
    make flow           # the controller through the OpenROAD flow into build/flow

The datasheet's curves are drawn by `python3 doc/plot_datasheet.py` from a whole run of `signoff/jura_probe.toml` and from `make mismatch300`; that script alone needs matplotlib.

## Layout of the project

| folder | content |
| --- | --- |
| circuit/ | one SPICE subcircuit per block, each size with its reason |
| bench/ | ngspice decks, one per bench |
| model/ | the Verilog-A model, its fit and the model bench |
| logic/ | the test-entry controller, its testbench, reset test, synthesis and flow |
| layout/ | the DRCCM core's klayout.db script and its plot |
| measure/ | measurement code used by the benches |
| signoff/ | configurations, the copy of the locked limits, and the pending list |
| tests/ | pytest, own cases, fixtures and planted faults |
| doc/ | datasheet, design review, design failures, crossings |

`signoff` is a required tool. It judges the project, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.
