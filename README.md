# JURA-PROBE

JURA-PROBE is an analog current test port for a battery power-management chip on SKY130. A 4:1 steering mux picks one of four internal bias currents, a dynamically regulated cascode current mirror (DRCCM) copies it at a gain of 10, and a series NMOS switch and an ESD path bring it to a pad. A production tester forces the pad between 1.8 V and 2.8 V and reads the sinking current.

```
 en, pre, sel0..3 --> level_shifter x6 --> en_h, pre_h, sel_h
 iin0..3 --> steering_mux --nin--> precharge --g2--> drccm_core --out--> pad_switch --inner--> pad_esd --> pad
                                                      supply_clamp between vdd and vss
```

## Results

Every figure below is the worst over the row's corners (tt, ss_cold, fs_cold_hv and ff_hot) in `signoff run signoff/jura_probe.toml` on this tree, which simulates the drawn DRCCM core, extracted with its wiring resistance, and the other blocks' schematics. That run ended SIGNOFF OPEN: only the model, controller and flow rows failed, and they stand in `signoff/pending`.

| row | worst figure | at | limit | status |
| --- | --- | --- | --- | --- |
| function_tt | 0.051 % | tt | 1.5 % | met |
| function | 0.062 % | fs_cold_hv | 1.5 % | met |
| gain_min | 9.993 | ff_hot | at least 9.85 | met |
| gain_max | 10.006 | fs_cold_hv | at most 10.15 | met |
| gain_200n_min | 9.952 | ff_hot | at least 9.8 | met |
| gain_200n_max | 10.005 | tt | at most 10.2 | met |
| pad_flatness | 0.00004 % | ff_hot | 0.5 % | met |
| gain_mismatch | 0.316 % (30 samples) | tt | 0.5 % | met |
| pad_leakage | 8.1 nA | ff_hot | 20 nA | met |
| settling | 8.7 us | ff_hot | 20 us | met |
| loop_pm_200n | 69.6 deg | fs_cold_hv | at least 55 deg | met |
| loop_pm_50u | 72.2 deg | fs_cold_hv | at least 55 deg | met |
| startup | 38.9 us | fs_cold_hv | 100 us | met |
| supply_current | 66.7 uA | tt | 120 uA | met |
| model_agreement, model_stretch | not measured | | 0.3 %, 0.5 % | model not built |
| logic_bench, logic_reset | not measured | | 0 | controller not built |
| flow_violations, flow_setup_slack, flow_hold_slack | not measured | | 0, 0 ns, 0 ns | flow not built |

The drawn core alone, from `signoff run signoff/drccm_core.toml` (SIGNOFF PASS: Magic DRC and the kit's KLayout deck clean, netgen LVS matching 16 devices and 8 ports, 880 fF and 1081 resistors of wiring):

| row | worst figure | at | limit | status |
| --- | --- | --- | --- | --- |
| core_gain | 0.062 % | fs_cold_hv | 1.5 % | met |

The project's own rows, from the same run of `signoff/jura_probe.toml`:

| row | worst figure | at | limit | status |
| --- | --- | --- | --- | --- |
| gain_5u | 10.003 | fs_cold_hv | 9.85 to 10.15 | met |
| enable_settling | 15.1 us | ss_cold | 20 us | met |
| pad_recovery | 12.4 us | ss_cold | 20 us | met |
| pad_recovery_recommit | 14.3 us | fs_cold_hv | 20 us | met |
| settling_mismatch | 19.7 us (30 samples) | tt | 20 us | met |
| copier_pm_200n | 71.3 deg | fs_cold_hv | at least 55 deg | met |
| copier_pm_50u | 82.2 deg | fs_cold_hv | at least 55 deg | met |
| copier_pm_idle | 61.5 deg | ff_hot | at least 55 deg | met |
| esd_strike | 6.1 V (estimate) | ss_cold | 10 V | met |
| en_h_without_vddl | 42 uV | ff_hot | 0.5 V | met |
| en_h_without_vddl_mismatch | 26 uV (30 samples) | tt | 0.5 V | met |
| vddl_dropout | 13.0 nA | ss_cold | 20 nA | met |
| mux_pin_step | 362 mV | ss_cold | 500 mV | met |
| mux_drop | 16.9 mV | ss_cold | 50 mV | met |
| n1_gm_over_id_5u | 15.1 /V | fs_cold_hv | 19 /V | met |
| line_tau_200n | 8.4 us | ff_hot | 9 us | met |
| nin_cap_200n | 2.1 pF | ff_hot | 4 pF | met |
| g2_cap_200n | 23.8 pF | ss_cold | 25 pF | met |
| shifter_idle | 259 nA | fs_cold_hv | 1000 nA | met |

settling_mismatch is met with little margin: the copier's random offset (join error sigma 0.64 mV over the 30 samples) sets the slowest samples. The strike figure is an estimate, since the kit's diode, resistor and MOS cards are not rated for a strike.

A 30-sample mismatch draw scatters by about 13% of sigma from seed to seed, so the unit area is judged by a longer run. `make mismatch300` (300 samples at tt, seed 7) read a gain sigma over mean of 0.339%, beside 0.316% over CI's 30 samples, on the extracted core.

`make crossings` runs each block's shortest bench once at the pairings of process, temperature, supply and passives that the specification's ranges allow outside the four corners; its figures and failures are in `doc/crossings.rst`. The drawn core is `layout/drccm_core.py` (`make layout` writes `build/gds/drccm_core.gds`); `doc/drccm_core_layout.png` is drawn from that GDS by `layout/plot_layout.py` (`make layout-png`).

Every part not built yet is listed in `signoff/pending` with its reason. The design review's cases and their tests are in `doc/design_review.rst`, and the design failures met so far, with each attempt, in `doc/failures.rst`.

## Use

    make                # the whole circuit at tt, figures only
    make test           # pytest, then signoff run on every configuration in signoff/
    make mismatch300    # the 300-sample mismatch run, outside CI
    make crossings      # each block's shortest bench at the crossings, rewrites doc/crossings.rst
    make layout         # draws the DRCCM core into build/gds

`signoff` is a required tool. It judges the project, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.
