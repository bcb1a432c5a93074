# JURA-PROBE

JURA-PROBE is an analog current test port for a battery power-management chip on SKY130. A 4:1 steering mux picks one of four internal bias currents, a dynamically regulated cascode current mirror (DRCCM) copies it at a gain of 10, and a series NMOS switch and an ESD path bring it to a pad. A production tester forces the pad between 1.8 V and 2.8 V and reads the sinking current.

```
 en, pre, sel0..3 --> level_shifter x6 --> en_h, pre_h, sel_h
 iin0..3 --> steering_mux --nin--> precharge --g2--> drccm_core --out--> pad_switch --inner--> pad_esd --> pad
                                                      supply_clamp between vdd and vss
```

## Results

Every figure below comes from the schematic, as the worst over the row's corners in `signoff run signoff/jura_probe.toml` (tt, ss_cold, fs_cold_hv and ff_hot). The layout, the model, the controller and its flow are not built yet, so their rows are not measured.

| row | worst figure | at | limit | status |
| --- | --- | --- | --- | --- |
| function_tt | 0.19 % | tt | 1.5 % | met |
| function | 0.51 % | ff_hot | 1.5 % | met |
| gain_min | 9.977 | ff_hot | at least 9.85 | met |
| gain_max | 10.002 | tt | at most 10.15 | met |
| gain_200n_min | 9.874 | ff_hot | at least 9.8 | met |
| gain_200n_max | 10.002 | tt | at most 10.2 | met |
| pad_flatness | 0.00004 % | ff_hot | 0.5 % | met |
| gain_mismatch | 0.32 % (30 samples) | tt | 0.5 % | met |
| pad_leakage | 118.5 nA | ff_hot | 20 nA | missed |
| settling | 66.2 us | ff_hot | 20 us | missed |
| loop_pm_200n | 67.4 deg | fs_cold_hv | at least 55 deg | met |
| loop_pm_50u | 68.1 deg | fs_cold_hv | at least 55 deg | met |
| startup | 46.4 us | fs_cold_hv | 100 us | met |
| supply_current | 26.9 uA | tt | 120 uA | met |
| model_agreement, model_stretch | not measured | | 0.3 %, 0.5 % | model not built |
| logic_bench, logic_reset | not measured | | 0 | controller not built |
| flow_violations, flow_setup_slack, flow_hold_slack | not measured | | 0, 0 ns, 0 ns | flow not built |

The project's own rows, from the same run:

| row | worst figure | at | limit | status |
| --- | --- | --- | --- | --- |
| gain_5u | 9.997 | ff_hot | 9.85 to 10.15 | met |
| enable_settling | 66.2 us | ff_hot | 20 us | missed |
| pad_recovery | 49.8 us | ff_hot | 20 us | missed |
| en_h_without_vddl | 21 uV | ff_hot | 0.5 V | met |
| en_h_without_vddl_mismatch | 13 uV (30 samples) | tt | 0.5 V | met |
| vddl_dropout | 15.5 nA | ff_hot | 20 nA | met |
| mux_pin_step | 355 mV | ss_cold | 500 mV | met |
| mux_drop | 16.9 mV | ss_cold | 50 mV | met |
| n1_gm_over_id_5u | 15.1 /V | fs_cold_hv | 19 /V | met |
| line_tau_200n | 8.3 us | ff_hot | 9 us | met |
| nin_cap_200n | 3.0 pF | fs_cold_hv | 4 pF | met |
| g2_cap_200n | 22.8 pF | ss_cold | 25 pF | met |
| shifter_idle | 259 nA | fs_cold_hv | 1000 nA | met |

A 30-sample mismatch draw scatters by about 13% of sigma from seed to seed, so the unit area is judged by a longer run. `make mismatch300` (300 samples at tt, seed 7) read a gain sigma over mean of 0.341%.

Every missed row, and every part not built yet, is listed in `signoff/pending` with its figure and reason. The design review's cases and their tests are in `doc/design_review.rst`, and the design failures met so far in `doc/failures.rst`.

## Use

    make                # the whole circuit at tt, figures only
    make test           # pytest, then signoff run on every configuration in signoff/
    make mismatch300    # the 300-sample mismatch run, outside CI

`signoff` is a required tool. It judges the project, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.
