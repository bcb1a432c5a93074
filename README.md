# JURA-PROBE

JURA-PROBE is an analog current test port for a battery power-management chip on SKY130. A 4:1 steering mux picks one of four internal bias currents, a dynamically regulated cascode current mirror (DRCCM) copies it at a gain of 10, and a series NMOS switch and an ESD path bring it to a pad. A production tester forces the pad between 1.8 V and 2.8 V and reads the sinking current.

```
 en, pre, sel0..3 --> level_shifter x6 --> en_h, pre_h, sel_h
 iin0..3 --> steering_mux --nin--> precharge --g2--> drccm_core --out--> pad_switch --inner--> pad_esd --> pad
                                                      supply_clamp between vdd and vss
```

## Results

Schematic figures at tt from `signoff sim signoff/jura_probe.toml BENCH --corner tt`. The other corners are in the report of `signoff run signoff/jura_probe.toml`.

| row | figure at tt | limit |
| --- | --- | --- |
| function_tt (gain_err_pct) | 0.18 % | 1.5 % |
| gain_mismatch (sigma/mean, 30 samples) | 0.21 % | 0.5 % |
| pad_leakage (pad_na) | 0.25 nA | 20 nA (ff_hot) |
| loop_pm_200n, loop_pm_50u | 70.2 deg, 68.6 deg | 55 deg |
| supply_current (idd_ua) | 28.5 uA | 120 uA |
| startup (t_us) | 41.4 us | 100 us |
| settling (t_us) | 56.6 us, unmet | 20 us |

## Use

    make        # the whole circuit at tt, figures only
    make test   # pytest, then signoff run on every configuration in signoff/

`signoff` is a required tool. It judges the project, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.
