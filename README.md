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

Every row at each of the five corners, the worst value there, from `signoff run signoff/jura_probe.toml` and `signoff run signoff/drccm_core.toml` as `.ci/run` ran them on a clean clone of commit 311883b (SIGNOFF PASS for the core, SIGNOFF OPEN for the port with `line_tau_200n` pending, 29.0 minutes for the whole of CI on this 8-core machine, with an empty HOME). The table is written by `doc/datasheet_table.py` from those runs' values, and the datasheet holds the same table. "transistors, extracted core" is the whole circuit on transistors with the drawn DRCCM core extracted with its wiring resistance; "model" compares the Verilog-A model with that transistor path; "RTL and gates" is the controller's testbench and reset test in Icarus; "routed layout" is the controller after the OpenROAD flow.

<!-- rows written by doc/datasheet_table.py -->
| row | limit | tt | ss_cold | fs_cold_hv | ff_hot | ss_hot_lv | from | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| function_tt | at most 1.5 % | 0.019872 |  |  |  |  | transistors, extracted core | met |
| function | at most 1.5 % | 0.019872 | 0.028726 | 0.017273 | 0.03045 | 0.021749 | transistors, extracted core | met |
| gain_min | at least 9.85 | 9.9993 | 9.9971 | 9.999 | 10.001 | 9.9978 | transistors, extracted core | met |
| gain_max | at most 10.15 | 10.002 | 10 | 10.002 | 10.003 | 10.001 | transistors, extracted core | met |
| gain_200n_min | at least 9.8 | 10.004 | 10.002 | 10.003 | 10.002 | 10 | transistors, extracted core | met |
| gain_200n_max | at most 10.2 | 10.004 | 10.002 | 10.003 | 10.002 | 10.001 | transistors, extracted core | met |
| pad_flatness | at most 0.5 % | 3.1517e-05 | 1.2729e-05 | 2.508e-05 | 4.6512e-05 | 8.0114e-05 | transistors, extracted core | met |
| gain_mismatch | at most 0.005 | 0.0031458 |  |  |  |  | transistors, extracted core | met |
| pad_leakage | at most 20 nA |  |  |  | 8.2417 |  | transistors, extracted core | met |
| settling | at most 20 us | 8.035 | 8.222 | 8.027 | 8.054 | 8.01 | transistors, extracted core | met |
| loop_pm_200n | at least 55 deg | 66.07 | 63.78 | 63.3 | 69.85 | 69.54 | transistors, extracted core | met |
| loop_pm_50u | at least 55 deg | 67.36 | 70.26 | 66.75 | 68.17 | 70.85 | transistors, extracted core | met |
| startup | at most 100 us | 35.88 | 38 | 38.68 | 33.1 | 36.44 | transistors, extracted core | met |
| supply_current | at most 120 uA | 63.858 |  |  |  |  | transistors, extracted core | met |
| model_agreement | at most 0.3 % | 0.02802 | 0.02565 | 0.02639 | 0.02846 | 0.02565 | model | met |
| model_stretch | at most 0.5 % | 0.02474 | 0.03535 | 0.02418 | 0.06501 | 0.04218 | model | met (stretch, gates nothing) |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL and gates | met |
| logic_reset | at most 0 | 0 |  |  |  |  | RTL and gates | met |
| flow_violations | at most 0 | 0 |  |  |  |  | routed layout | met |
| flow_setup_slack | at least 0 ns | 8.0741 |  |  |  |  | routed layout | met |
| flow_hold_slack | at least 0 ns | 0.1855 |  |  |  |  | routed layout | met |
| esd_strike | at most 10 V | 5.9474 | 6.1022 | 5.9425 | 5.9677 | 6.16 | transistors, extracted core | met |
| gain100_min | at least 98 | 99.934 | 99.9 | 99.918 | 99.55 | 99.57 | transistors, extracted core | met |
| gain100_max | at most 102 | 99.995 | 99.972 | 99.989 | 99.976 | 99.953 | transistors, extracted core | met |
| input_loss100 | at most 0.4 nA | 0.024557 | 0.025611 | 0.026423 | 0.20444 | 0.17996 | transistors, extracted core | met |
| gain100_mismatch | at most 0.02 | 0.0080321 |  |  |  |  | transistors, extracted core | met |
| gain100_calibrated | at most 0.7 % | 0.55026 |  |  |  |  | transistors, extracted core | met |
| settling100 | at most 100 us | 30.03 | 48.12 | 30.02 | 30.05 | 50.49 | transistors, extracted core | met |
| mux_pin_step100 | at most 500 mV | 122.39 | 53.632 | 137.47 | 153.93 | 55.199 | transistors, extracted core | met |
| model_agreement100 | at most 0.3 % | 0.02489 | 0.0354 | 0.03043 | 0.02295 | 0.0354 | transistors, extracted core | met |
| vsense_error | at most 1 mV | 0.3731 | 0.22593 | 0.42095 | 0.56192 | 0.29753 | transistors, extracted core | met |
| vsense_isolation | at most 1 nA |  |  |  | 0.14744 |  | transistors, extracted core | met |
| vsense_misuse | at most 0.3 mA | 0.18431 | 0.097318 | 0.18829 | 0.21639 | 0.083471 | transistors, extracted core | met |
| vsense_mode_change | at most 0.3 mA | 0.18911 | 0.15724 | 0.25294 | 0.1617 | 0.10251 | transistors, extracted core | met |
| gain_5u | 9.85 to 10.15 | 10.001 | 9.9992 | 10.001 | 10.002 | 9.9999 | transistors, extracted core | met |
| gain_quiet_min | at least 9.85 | 9.9993 | 9.9971 | 9.999 | 10.001 | 9.9978 | transistors, extracted core | met |
| gain_quiet_max | at most 10.15 | 10.002 | 10 | 10.002 | 10.003 | 10.001 | transistors, extracted core | met |
| gain_quiet_200n_min | at least 9.8 | 10.004 | 10.002 | 10.003 | 10.002 | 10 | transistors, extracted core | met |
| gain_quiet_200n_max | at most 10.2 | 10.004 | 10.002 | 10.003 | 10.002 | 10.001 | transistors, extracted core | met |
| input_loss | at most 0.4 nA | 0.058854 | 0.049886 | 0.046792 | 0.042399 | 0.027012 | transistors, extracted core | met |
| enable_settling | at most 20 us | 8.03 | 13.21 | 8.049 | 8.039 | 11.7 | transistors, extracted core | met |
| pad_recovery | at most 20 us | 10.4 | 9.697 | 12.72 | 6.438 | 10.67 | transistors, extracted core | met |
| en_h_without_vddl | at most 0.5 V | 2.0189e-05 | 1.5777e-05 | 1.5925e-05 | 2.846e-05 | 3.195e-05 | transistors, extracted core | met |
| en_h_without_vddl_mismatch | at most 0.5 V | 2.0286e-05 |  |  |  |  | transistors, extracted core | met |
| vddl_dropout | at most 20 nA | 13.482 | 13.739 | 9.7952 | 7.2547 | 5.9687 | transistors, extracted core | met |
| mux_pin_step | at most 500 mV | 190.73 | 258.35 | 190.36 | 238.13 | 263.55 | transistors, extracted core | met |
| mux_drop | at most 50 mV | 10.748 | 24.455 | 8.389 | 12.899 | 39.78 | transistors, extracted core | met |
| n1_gm_over_id_5u | at most 19 1/V | 12.055 | 14.947 | 15.021 | 9.4633 | 9.3541 | transistors, extracted core | met |
| line_tau_200n | at most 9 us | 7.5405 | 6.139 | 6.0361 | 9.1706 | 9.2814 | transistors, extracted core | missed |
| nin_cap_200n | at most 4 pF | 3.3999 | 3.8007 | 3.3575 | 3.448 | 3.7416 | transistors, extracted core | met |
| g2_cap_200n | at most 25 pF | 23.863 | 24.651 | 24.575 | 22.686 | 22.728 | transistors, extracted core | met |
| shifter_idle | at most 1000 nA | 118.54 | 3.2272 | 258.76 | 155.83 | 6.8146 | transistors, extracted core | met |
| copier_pm_200n | at least 55 deg | 71.54 | 73.04 | 69.72 | 74.56 | 75.69 | transistors, extracted core | met |
| copier_pm_50u | at least 55 deg | 78.69 | 83.82 | 78.57 | 78.71 | 86.37 | transistors, extracted core | met |
| copier_pm_idle | at least 55 deg | 61.58 | 63.99 | 63.34 | 59.51 | 62.74 | transistors, extracted core | met |
| settling_mismatch | at most 20 us | 13.92 |  |  |  |  | transistors, extracted core | met |
| pad_recovery_recommit | at most 20 us | 10.41 | 9.66 | 12.76 | 9.032 | 10.65 | transistors, extracted core | met |
| copier_join_error | -0.7 to 0.7 mV | 0.0402 | 0.2311 | 0.0376 | 0.1914 | -0.0964 | transistors, extracted core | met |
| reference_startup | at most 2 us | 0.49681 | 0.57713 | 0.54189 | 0.34469 | 0.33817 | transistors, extracted core | met |
| core_gain | at most 1.5 % | 0.018224 | 0.028354 | 0.016696 | 0.053013 | 0.024766 | drawn core alone | met |
| core_gain100 | at most 2 % | 0.065328 | 0.099343 | 0.081896 | 0.2692 | 0.27241 | drawn core alone | met |
<!-- end of rows -->

Every row runs at five corners. The fifth, ss_hot_lv (ss, 125 C, vdd 3.0 V, passives high), is where the copier was slowest on its old bias, (vdd - V_SG) over res_xhigh_po, and where the locked settling case read 25.8 us. The precharge block now runs on its own reference, a beta multiplier on res_high_po that does not follow vdd, with a start-up that is reset while the port is off and released at every enable. The copier's tail is eight reference units (about 19 uA at tt), and the pad hold charges a capacitor to a clamp of three NMOS diodes and lets it fall through a resistor, so its hold no longer grows with vdd. At ss_hot_lv settling now reads 8.01 us with a join error of -0.10 mV, and the systematic join error stays between -0.10 and 0.23 mV at the five corners (own row `copier_join_error`, 0.7 mV). The reference runs within 0.58 us of an enable (own row `reference_startup`, 2 us). The port draws 63.9 uA at tt, 5.0 V and 50 uA, against 72.0 uA on the old bias; the datasheet lists the branches.

The benches' input sources now run at the currents they state. With their cascodes' wells on vsrc the output cascode's drain-to-well current reached the pin, and a stated 200 nA was 232 nA at ss_cold and 246 nA at ss_hot_lv. The cascodes now sit in wells tied to their own sources, and every bench prints the pin current it ran at, within 0.44% of the stated current at every corner run. Every unread channel has its own current source in every deck, 50 uA (busy) or 0 A (quiet), with the reason written in the deck; no reference pin is tied to ground. The steering switches are W 20 um, so that the selected pair drops 39.8 mV at ss_hot_lv (own row `mux_drop`, 50 mV; 66.9 mV at W 12 um). The mode-change bench reads the pad at both ends of the window, worst 0.253 mA at fs_cold_hv.

The gain bench reads channel 0 twice, with the other three channels at 50 uA and with them quiet (0 A), and the two cases agree to 0.00001 nA of input loss. The stretch row (gain within 0.5% from 50 nA to 70 uA, by the model) is met at every corner. The strike figure is an estimate, because the kit's diode, resistor and MOS cards are not rated for a strike.

The low range (range pin high) reads 50 nA to 5 uA at a gain of 100. Every mirror device is the same two-finger instance of W 7.6 um, L 14 um, so the gain is a count: N1a alone carries the input, and N1b's nine instances have their gates pulled to vss. Its rows are met at every corner (gain 99.55 to 99.995, input loss at most 0.204 nA at ff_hot, settling from a 5 uA to a 50 nA channel 30.0 to 50.5 us with the 30 us pre window, worst at ss_hot_lv, model agreement at most 0.035%). N1a is a single instance, so the low range's gain spreads by 0.80% (sigma over mean at 500 nA, 30 samples), and the datasheet's procedure divides the range ratio out at 200 nA, which leaves a sigma of 0.55% at 50 nA against the 0.7% allowed. The same 30-sample run read 0.65% on the commit before the voltage-sense path was added, whose devices shift the draw, and 0.50% on the core as first drawn, so the calibrated figure sits close to its limit and moves from draw to draw.

The voltage-sense channel (vsense pin high, en low) connects vsen to the pad's inner node through about 24 kohm of res_high_po and a transmission gate, for a tester that reads the pad as a voltmeter at 0 A. The gate and the pad switch are interlocked after the shifters, so that neither closes before the other has opened. Its rows are met at every corner: read error at most 0.56 mV with vsen behind 50 kohm and a 1 Gohm meter, at most 0.15 nA into vsen at ff_hot in current mode or with the port off, at most 0.22 mA into vsen with the pad forced to 0 V or vdd in voltage mode, and a peak of at most 0.253 mA into vsen through a change of mode with the pad still forced at 1.8 V or 2.8 V. The strike peaks at 6.16 V with vsen on the path, and the pad leaks 8.24 nA at ff_hot. `make compare` runs the core beside a plain cascode of the same units, whose results are in the datasheet.

A 30-sample mismatch draw scatters by about 13% of sigma from seed to seed, so the larger sizes are judged by longer runs outside CI. `make mismatch300` (300 samples at tt, seed 7) read a gain sigma over mean of 0.315% on the redrawn, extracted core. `make settling_mismatch100` (the settling case over 100 samples at tt, seed 11) took 8.0 to 16.5 us on the redrawn, extracted core, with a join-error sigma of 0.317 mV (0.374 mV on the core before it); that run was made on the circuit of commit 502c8bf, before the voltage-sense path was added, and has not been repeated on the precharge reference. CI's 30 samples now read 8.0 to 13.9 us, with a join-error sigma of 0.32 mV (0.307 mV on the resistor bias).

The redrawn core has 121 devices and about 2.6 pF of wiring where the core of ten-finger units had 16 devices and 0.9 pF. Its g2 line carries about 1 pF more, so `line_tau_200n` (the joined line's time constant at 200 nA, a design review bound) reads 9.17 us at ff_hot and 9.28 us at ss_hot_lv against 9 us and stands in `signoff/pending` with three attempts, while every settling row is met. At ss_hot_lv it read 7.58 us while the bench sources gave 246 nA for 200 nA. Under the signoff's HSPICE compatibility most DC points of the larger extracted core fall back to gmin stepping, so both configurations solve with KLU, the core bench sweeps twelve and ten currents rather than a linear grid, and `make signoff` runs the two configurations side by side.

The key-frame bench (`make frames`, `bench/function_frames.sp`) drives the whole circuit through the synthesised controller on the kit's transistor-level cells: four channel frames at 1, 5, 20 and 50 uA, then a frame with one wrong key bit after which the pad must be off, and last a voltage frame read at 0 A with vsen at 1.2 V behind 50 kohm. It takes 15 to 20 minutes a corner, so it runs outside CI and stands in `signoff/pending`. It has not been run since the precharge reference, nor at ss_hot_lv. On the tree before the reference it was run at tt only (`signoff sim signoff/frames/frames.toml function_frames --corner tt`, 33 minutes on a loaded machine), and read a worst gain error of 0.073%, 16.7 nA on the pad after the wrong key and a read error of 0.26 mV in the voltage frame. On the core before its redraw it read 0.052% and 12.4 nA at tt. The other three corners were last run on the circuit before the guarded steering and the larger copier, which read 0.049% at ss_cold, 0.062% at fs_cold_hv and 0.049% at ff_hot, and 13.0, 9.3 and 5.9 nA after the wrong key.

`make crossings` runs each block's shortest bench once at the pairings of process, temperature, supply and passives that the specification's ranges allow outside the five corners, and writes its figures to `doc/crossings.rst`. On this circuit (commit e0fa795, 65 runs in 17.7 minutes, none failed) every row judged there is met. The settling and enable cases that missed at ss, 125 C and 3.0 V on the resistor bias are now the locked corner ss_hot_lv, and the crossings read:

| crossing | settling | enable | join error | pad recovery | input loss | copier phase margin, idle |
| --- | --- | --- | --- | --- | --- | --- |
| ff_cold_hv | 8.03 us | 8.03 us | 0.03 mV | 8.10 us | 0.055 nA | 60.1 deg |
| ff_hot_lv | 7.49 us | 8.02 us | 0.07 mV | 6.59 us | 0.043 nA | 59.4 deg |
| sf_cold_lv | 8.05 us | 7.91 us | 0.03 mV | 5.41 us | 0.055 nA | 64.3 deg |
| ff_hot_hv_rc_high | 8.03 us | 8.02 us | 0.07 mV | 7.08 us | 0.047 nA | 62.7 deg |
| ss_cold_lv_rc_low | 8.15 us | 14.87 us | 0.24 mV | 5.39 us | 0.056 nA | 60.4 deg |

The design review's cases are in `doc/design_review.rst`, and the design failures met so far, with each attempt, in `doc/failures.rst`.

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
