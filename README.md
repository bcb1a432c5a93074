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

Every row at each of the five corners, the worst value there, from `signoff run` on `signoff/jura_probe.toml` and on the six drawn blocks' own configurations as `.ci/run` ran them on a clean clone of commit 601a8fc (SIGNOFF PASS for all seven, 45.1 minutes for the whole of CI on this 8-core machine, with an empty HOME). The table is written by `doc/datasheet_table.py` from those runs' values, and the datasheet holds the same table. "transistors, drawn blocks extracted" is the whole circuit on transistors with the drawn DRCCM core extracted with its wiring resistance, the other five drawn blocks with their wiring capacitance, and the steering mux and the level shifters as schematics with estimated wire loads; "drawn core alone", "drawn pad switch alone" and the like are each block's own configuration; "model" compares the Verilog-A model with the transistor path; "RTL and gates" is the controller's testbench and reset test in Icarus; "routed layout" is the controller after the OpenROAD flow.

<!-- rows written by doc/datasheet_table.py -->
| row | limit | tt | ss_cold | fs_cold_hv | ff_hot | ss_hot_lv | from | status |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| function_tt | at most 1.5 % | 0.039088 |  |  |  |  | transistors, drawn blocks extracted | met |
| function | at most 1.5 % | 0.039088 | 0.028167 | 0.047925 | 0.043821 | 0.01243 | transistors, drawn blocks extracted | met |
| gain_min | at least 9.85 | 10.002 | 10.001 | 10.002 | 10.002 | 9.9999 | transistors, drawn blocks extracted | met |
| gain_max | at most 10.15 | 10.004 | 10.003 | 10.005 | 10.004 | 10.001 | transistors, drawn blocks extracted | met |
| gain_200n_min | at least 9.8 | 10.004 | 10.002 | 10.003 | 9.9976 | 9.9955 | transistors, drawn blocks extracted | met |
| gain_200n_max | at most 10.2 | 10.004 | 10.002 | 10.004 | 9.9979 | 9.9961 | transistors, drawn blocks extracted | met |
| pad_flatness | at most 0.5 % | 3.7386e-05 | 1.6718e-05 | 3.1011e-05 | 5.2781e-05 | 8.8343e-05 | transistors, drawn blocks extracted | met |
| gain_mismatch | at most 0.005 | 0.0030229 |  |  |  |  | transistors, drawn blocks extracted | met |
| pad_leakage | at most 20 nA |  |  |  | 6.7226 |  | transistors, drawn blocks extracted | met |
| settling | at most 20 us | 8.477 | 9.767 | 8.416 | 8.384 | 8.454 | transistors, drawn blocks extracted | met |
| loop_pm_200n | at least 55 deg | 67.91 | 65.69 | 65.38 | 71.47 | 71.05 | transistors, drawn blocks extracted | met |
| loop_pm_50u | at least 55 deg | 67.29 | 70.18 | 66.7 | 68.11 | 70.74 | transistors, drawn blocks extracted | met |
| startup | at most 100 us | 34.24 | 37.68 | 37.11 | 31.1 | 35.25 | transistors, drawn blocks extracted | met |
| supply_current | at most 120 uA | 63.798 |  |  |  |  | transistors, drawn blocks extracted | met |
| model_agreement | at most 0.3 % | 0.02568 | 0.02362 | 0.0251 | 0.02938 | 0.02362 | model | met |
| model_stretch | at most 0.5 % | 0.04686 | 0.03125 | 0.05583 | 0.17008 | 0.2254 | model | met (stretch, gates nothing) |
| logic_bench | at most 0 | 0 |  |  |  |  | RTL and gates | met |
| logic_reset | at most 0 | 0 |  |  |  |  | RTL and gates | met |
| flow_violations | at most 0 | 0 |  |  |  |  | routed layout | met |
| flow_setup_slack | at least 0 ns | 8.0741 |  |  |  |  | routed layout | met |
| flow_hold_slack | at least 0 ns | 0.1855 |  |  |  |  | routed layout | met |
| esd_strike | at most 10 V | 6.1069 | 6.2526 | 6.1281 | 5.9399 | 6.3369 | transistors, drawn blocks extracted | met |
| gain100_min | at least 98 | 99.995 | 99.965 | 99.985 | 99.593 | 99.614 | transistors, drawn blocks extracted | met |
| gain100_max | at most 102 | 100.22 | 100.25 | 100.27 | 100.18 | 100.15 | transistors, drawn blocks extracted | met |
| input_loss100 | at most 0.4 nA | 0.11245 | 0.14183 | 0.1428 | 0.2944 | 0.26776 | transistors, drawn blocks extracted | met |
| gain100_mismatch | at most 0.02 | 0.0086019 |  |  |  |  | transistors, drawn blocks extracted | met |
| gain100_calibrated | at most 0.7 % | 0.50502 |  |  |  |  | transistors, drawn blocks extracted | met |
| settling100 | at most 100 us | 30.32 | 48.88 | 30.26 | 30.37 | 45.62 | transistors, drawn blocks extracted | met |
| mux_pin_step100 | at most 500 mV | 119.17 | 51.702 | 133.72 | 148.97 | 53.774 | transistors, drawn blocks extracted | met |
| model_agreement100 | at most 0.3 % | 0.05718 | 0.06142 | 0.05885 | 0.05719 | 0.06142 | transistors, drawn blocks extracted | met |
| pad_leakage_corners | at most 20 nA | 0.099723 | 0.04807 | 0.10988 |  | 6.1013 | transistors, drawn blocks extracted | met |
| vsense_error | at most 1 mV | 0.37649 | 0.22801 | 0.42552 | 0.44284 | 0.16809 | transistors, drawn blocks extracted | met |
| vsense_isolation | at most 1 nA | 0.0053291 | 0.0025813 | 0.0072442 | 0.13944 | 0.047073 | transistors, drawn blocks extracted | met |
| vsense_misuse | at most 0.3 mA | 0.1843 | 0.097736 | 0.18827 | 0.21544 | 0.083829 | transistors, drawn blocks extracted | met |
| vsense_mode_change | at most 0.3 mA | 0.17635 | 0.13359 | 0.26078 | 0.15887 | 0.092997 | transistors, drawn blocks extracted | met |
| gain_5u | 9.85 to 10.15 | 10.002 | 10.001 | 10.002 | 10.003 | 10.001 | transistors, drawn blocks extracted | met |
| gain_quiet_min | at least 9.85 | 10.002 | 10.001 | 10.002 | 10.002 | 9.9999 | transistors, drawn blocks extracted | met |
| gain_quiet_max | at most 10.15 | 10.004 | 10.003 | 10.005 | 10.004 | 10.001 | transistors, drawn blocks extracted | met |
| gain_quiet_200n_min | at least 9.8 | 10.004 | 10.002 | 10.003 | 9.9976 | 9.9955 | transistors, drawn blocks extracted | met |
| gain_quiet_200n_max | at most 10.2 | 10.004 | 10.002 | 10.004 | 9.9979 | 9.9961 | transistors, drawn blocks extracted | met |
| input_loss | at most 0.4 nA | 0.035922 | 0.022659 | 0.018034 | 0.1408 | 0.1239 | transistors, drawn blocks extracted | met |
| enable_settling | at most 20 us | 8.409 | 14.16 | 8.422 | 8.183 | 8.091 | transistors, drawn blocks extracted | met |
| pad_recovery | at most 20 us | 13.52 | 11.45 | 16.55 | 10.51 | 4.636 | transistors, drawn blocks extracted | met |
| en_h_without_vddl | at most 0.5 V | 9.0806e-05 | 7.2008e-05 | 7.2562e-05 | 0.00012183 | 0.00014295 | transistors, drawn blocks extracted | met |
| en_h_without_vddl_mismatch | at most 0.5 V | 9.1232e-05 |  |  |  |  | transistors, drawn blocks extracted | met |
| vddl_dropout | at most 20 nA | 14.135 | 11.74 | 8.2483 | 6.2502 | 3.1832 | transistors, drawn blocks extracted | met |
| mux_pin_step | at most 500 mV | 184.47 | 251.81 | 183.53 | 228.33 | 255.82 | transistors, drawn blocks extracted | met |
| mux_drop | at most 50 mV | 10.765 | 24.821 | 8.3986 | 12.916 | 40.236 | transistors, drawn blocks extracted | met |
| n1_gm_over_id_5u | at most 19 1/V | 11.945 | 14.779 | 14.851 | 9.3953 | 9.2881 | transistors, drawn blocks extracted | met |
| line_tau_200n | at most 9 us | 7.2773 | 5.9279 | 5.8305 | 8.8455 | 8.9518 | transistors, drawn blocks extracted | met |
| nin_cap_200n | at most 4 pF | 3.4473 | 3.8535 | 3.3996 | 3.5121 | 3.8087 | transistors, drawn blocks extracted | met |
| g2_cap_200n | at most 25 pF | 22.849 | 23.6 | 23.562 | 21.688 | 21.713 | transistors, drawn blocks extracted | met |
| shifter_idle | at most 1000 nA | 118.54 | 3.2271 | 258.75 | 155.83 | 6.8146 | transistors, drawn blocks extracted | met |
| copier_pm_200n | at least 55 deg | 71.58 | 72.61 | 69.4 | 74.87 | 75.69 | transistors, drawn blocks extracted | met |
| copier_pm_50u | at least 55 deg | 76.01 | 80.72 | 75.56 | 76.26 | 83.86 | transistors, drawn blocks extracted | met |
| copier_pm_idle | at least 55 deg | 61.42 | 63.7 | 63.07 | 59.44 | 62.54 | transistors, drawn blocks extracted | met |
| settling_mismatch | at most 20 us | 15.33 |  |  |  |  | transistors, drawn blocks extracted | met |
| pad_recovery_recommit | at most 20 us | 14.49 | 11.61 | 16.46 | 16 | 9.17 | transistors, drawn blocks extracted | met |
| copier_join_error | -0.7 to 0.7 mV | 0.0531 | 0.2379 | 0.0391 | 0.1807 | -0.1736 | transistors, drawn blocks extracted | met |
| reference_startup | at most 2 us | 0.89415 | 0.97003 | 1.1215 | 0.68708 | 0.83222 | transistors, drawn blocks extracted | met |
| core_gain | at most 1.5 % | 0.03899 | 0.028616 | 0.047883 | 0.056164 | 0.027866 | drawn core alone | met |
| core_gain100 | at most 2 % | 0.22009 | 0.25011 | 0.27164 | 0.25971 | 0.26298 | drawn core alone | met |
| core_g2_wiring | at most 0.5 pF | 0.3118 | 0.3118 | 0.3118 | 0.3118 | 0.3118 | drawn core alone | met |
| precharge_join_error | -0.7 to 0.7 mV | 0.0625 | 0.2564 | 0.0369 | 0.2104 | 0.0626 | drawn precharge alone | met |
| precharge_nin_wiring | at most 0.3 pF | 0.2247 | 0.2247 | 0.2247 | 0.2247 | 0.2247 | drawn precharge alone | met |
| precharge_g2_wiring | at most 0.2 pF | 0.0163 | 0.0163 | 0.0163 | 0.0163 | 0.0163 | drawn precharge alone | met |
| pad_switch_drop | at most 0.15 V | 0.0059998 | 0.073961 | 0.0044886 | 0.0070934 | 0.055384 | drawn pad switch alone | met |
| pad_esd_leakage | at most 8 nA | 0.025682 | 0.015366 | 0.028104 | 6.0667 | 6.0542 | drawn ESD path alone | met |
| voltage_sense_error | at most 1 mV | 0.36878 | 0.22408 | 0.41708 | 0.39952 | 0.23779 | drawn voltage sense alone | met |
| supply_clamp_peak | at most 10 V | 5.0127 | 5.1766 | 5.0767 | 5.2303 | 5.4667 | drawn supply clamp alone | met |
<!-- end of rows -->

Every row runs at five corners. The fifth, ss_hot_lv (ss, 125 C, vdd 3.0 V, passives high), is where the copier was slowest on its old bias, (vdd - V_SG) over res_xhigh_po, and where the locked settling case read 25.8 us. The precharge block now runs on its own reference, a beta multiplier on res_high_po that does not follow vdd, with a start-up that is reset while the port is off and released at every enable. The copier's tail is eight reference units (about 19 uA at tt), and the pad hold charges a capacitor to a clamp of three NMOS diodes and lets it fall through a resistor, so its hold no longer grows with vdd. With both blocks drawn, settling reads 8.38 to 9.76 us at the five corners, and the systematic join error stays between -0.17 and 0.24 mV (own row `copier_join_error`, 0.7 mV). The reference runs within 1.13 us of an enable (own row `reference_startup`, 2 us). The pad hold reads 8.9 to 13.7 us (`padstep` bench), and pad recovery 4.6 to 16.6 us, worst at fs_cold_hv. The port draws 63.8 uA at tt, 5.0 V and 50 uA, against 72.0 uA on the old bias; the datasheet lists the branches.

The benches' input sources now run at the currents they state. With their cascodes' wells on vsrc the output cascode's drain-to-well current reached the pin, and a stated 200 nA was 232 nA at ss_cold and 246 nA at ss_hot_lv. The cascodes now sit in wells tied to their own sources, and every bench prints the pin current it ran at, within 0.44% of the stated current at every corner run. Every unread channel has its own current source in every deck, 50 uA (busy) or 0 A (quiet), with the reason written in the deck; no reference pin is tied to ground. The steering switches are W 20 um, so that the selected pair drops 39.8 mV at ss_hot_lv (own row `mux_drop`, 50 mV; 66.9 mV at W 12 um). The mode-change bench reads the pad at both ends of the window, worst 0.253 mA at fs_cold_hv.

The gain bench reads channel 0 twice, with the other three channels at 50 uA and with them quiet (0 A), and the two cases agree to 0.00001 nA of input loss. The stretch row (gain within 0.5% from 50 nA to 70 uA, by the model) is met at every corner. The strike figure is an estimate, because the kit's diode, resistor and MOS cards are not rated for a strike.

The low range (range pin high) reads 50 nA to 5 uA at a gain of 100. Every mirror device is the same two-finger instance of W 7.6 um, L 14 um, so the gain is a count: N1a alone carries the input, and N1b's nine instances have their gates pulled to vss. Its rows are met at every corner (gain 99.59 to 100.27, input loss at most 0.294 nA at ff_hot, settling from a 5 uA to a 50 nA channel 30.3 to 48.9 us with the 30 us pre window, worst at ss_cold, model agreement at most 0.061%, CI run of 601a8fc). N1a is a single instance, so the low range's gain spreads by 0.86% (sigma over mean at 500 nA, 30 samples), and the datasheet's procedure divides the range ratio out at 200 nA, which leaves a sigma of 0.51% at 50 nA against the 0.7% allowed. The same 30-sample run read 0.65% on the commit before the voltage-sense path was added, whose devices shift the draw, and 0.50% on the core as first drawn, so the calibrated figure sits close to its limit and moves from draw to draw.

The voltage-sense channel (vsense pin high, en low) connects vsen to the pad's inner node through about 24 kohm of res_high_po and a transmission gate, for a tester that reads the pad as a voltmeter at 0 A. The gate and the pad switch are interlocked after the shifters, so that neither closes before the other has opened. Its rows are met at every corner on the drawn sense block and pad path (CI run of 601a8fc): read error at most 0.44 mV with vsen behind 50 kohm and a 1 Gohm meter, at most 0.139 nA into vsen in current mode or with the port off (worst at ff_hot), at most 0.22 mA into vsen with the pad forced to 0 V or vdd in voltage mode, and a peak of at most 0.261 mA into vsen through a change of mode with the pad still forced at 1.8 V or 2.8 V. On the drawn pad path the strike peaks at 6.34 V at most, and the pad leaks 6.72 nA at ff_hot with the port off (6.10 nA at most at the other four corners). `make compare` runs the core beside a plain cascode of the same units, whose results are in the datasheet.

A 30-sample mismatch draw scatters by about 13% of sigma from seed to seed, so the larger sizes are judged by longer runs outside CI. With both blocks drawn, `make mismatch300` (300 samples at tt, seed 7) read a gain sigma over mean of 0.329% (`signoff sim signoff/jura_probe.toml mismatch --corner tt --samples 300 --seed 7` on commit e2d85de, whose layout differs from f9fad00's only in two of the precharge block's wires), against 0.315% on the core's first drawing with the precharge block as a schematic. `make settling_mismatch100` (the settling case over 100 samples at tt, seed 11) took 8.18 to 16.68 us with both blocks drawn, with a join-error sigma of 0.355 mV and samples from -0.83 to 0.87 mV (`signoff sim signoff/jura_probe.toml settling --corner tt --samples 100 --seed 11` on commit f9fad00), against 8.0 to 16.5 us and 0.317 mV on the core's first drawing with the precharge block as a schematic. CI's 30 samples now read 8.19 to 15.33 us, with a join-error sigma of 0.35 mV (0.32 mV with the precharge block as a schematic).

Six blocks are drawn, each by its own klayout.db script on the shared device drawing of `layout/devices.py` and the row drawing of `layout/rows.py`, and each is signed off on its own configuration: clean in KLayout's and Magic's DRC and in netgen LVS, extracted, with a LEF abstract written from its GDS by `layout/lef.py`, and with its own rows at the five corners. The whole circuit simulates every extraction in place of its schematic, and only the wires between blocks and inside the two blocks not yet drawn keep their estimated loads.

| block | size | area | extraction | own rows |
| --- | --- | --- | --- | --- |
| drccm_core | 174.95 x 126.44 um | 22,121 um2 | R and C (g2 0.312 pF, nin 0.051 pF) | `core_gain`, `core_gain100`, `core_g2_wiring` (at most 0.5 pF) |
| precharge | 212.59 x 296.80 um | 63,094 um2 | C (nin 0.225 pF, g2 0.016 pF) | `precharge_join_error` (0.7 mV), `precharge_nin_wiring` (0.3 pF), `precharge_g2_wiring` (0.2 pF) |
| pad_switch | 30.31 x 13.44 um | 407 um2 | C | `pad_switch_drop` (0.15 V at 500 uA) |
| pad_esd | 26.21 x 38.78 um | 1,016 um2 | C, on the project's own netlist | `pad_esd_leakage` (8 nA, pad from 0 V to vdd) |
| voltage_sense | 76.09 x 47.05 um | 3,580 um2 | C | `voltage_sense_error` (1 mV behind 50 kohm and a 1 Gohm meter) |
| supply_clamp | 189.55 x 102.37 um | 19,404 um2 | C | `supply_clamp_peak` (10 V, 1.33 A into vdd, unpowered) |

The steering mux and the level shifters are not drawn yet. They stand in `signoff/pending` and are simulated from their schematics with estimated wire loads.

<img src="doc/drccm_core_layout.png" height="160" alt="DRCCM core"> <img src="doc/precharge_layout.png" height="160" alt="precharge block"> <img src="doc/pad_switch_layout.png" height="160" alt="pad switch"> <img src="doc/pad_esd_layout.png" height="160" alt="ESD path"> <img src="doc/voltage_sense_layout.png" height="160" alt="voltage-sense block"> <img src="doc/supply_clamp_layout.png" height="160" alt="supply clamp">

The drawn blocks as `make layout-png` plots them, each to its own scale, from left to right: the core, the precharge block, the pad switch, the ESD path, the voltage-sense block and the supply clamp.

The core is three rows of 39 two-finger islands, with N1a at the centre and N1b, N5 and N3 round it on one centroid. Its gate nets run from island to island in poly along a row, so most of g2 carries no metal, and it went from 55,596 um2 and about 1.6 pF of wiring on g2 to the figures above. With it `line_tau_200n` is met (8.85 us at ff_hot and 8.95 us at ss_hot_lv, limit 9 us). The precharge block is drawn in rows whose devices rise in metal2 to metal1 tracks above them. The input pair is eight columns of xplus and xminus in common centroid in one n-well on vdd, each with a dummy finger at both ends, the load mirror and its cascodes are in common centroid, and the reference's resistor sits between two dummies. The block's own row steps nin from 50 uA to 200 nA through ten N1 instances as an 8 us pre window opens, with g2 loaded by the 103 N2 and N5 gates, and reads the join error on the drawn block.

Drawing the precharge block showed two things that its schematic had hidden. While the port is off, the copier's output, its tail and the N4 gate had no driver, and the extraction's junctions left cout at 3.97 V and g4 at 4.52 V at tt, so an enable took 58 us there. cout is now parked on nin, and the tail and g4 are held at vss, while the port is off. And the join control's wiring coupled 2.2 fF onto nin, so the join's 5 V rise at the handover kicked the line by 0.2 mV and settling took 11 us. Its riser now keeps away from nin (0.86 fF). The attempts are in `doc/failures.rst`.

The pad switch is one NMOS of ten fingers, 20 um by 0.5 um each, with its drain strips collected in metal2 on the inner side and its source strips in metal1 on the out side. The ESD path has four 0.8 by 12.5 um fingers for each primary diode (106 um of edge for the 1.33 A peak), the 210 ohm res_high_po between pad and inner with both ends on metal, and the two secondary diodes beside inner. The voltage-sense block holds its transmission gate, the interlock and the 24 kohm res_high_po (0.69 um wide, the nearest width the kit draws), with mid taken out at the gate's end of the resistor to keep the charge the gate dumps into vsen small. The supply clamp is three 16-finger islands of the wide NMOS between a 20 um vss rail and a 20 um vdd rail, with the RC trigger (res_xhigh_po and cap_mim_m3_1) and its inverters above them.

Magic extracts the ESD diodes as the kit's plain pd2nw and pw2nd cards, so the schematic uses those cards too, in place of the `_esd` cards it had. The plain card's own 600 pohm of series resistance is below what double precision resolves next to the junction, and on it the block's leakage read tens of microamperes of false current. Every diode instance therefore sets `rs_int=0`, and since Magic's netlist does not, the block is signed off on the project's own extraction: `layout/diode_netlist.py` runs Magic on the GDS with the sign-off extraction settings and writes `build/netlist/pad_esd.spice` with `rs_int=0` on each diode (`make layout`). The steering mux's balance junction on nin is on the same plain card with `rs_int=0`, so that the mux can be drawn next.

The key-frame bench (`make frames`, `bench/function_frames.sp`) drives the whole circuit through the synthesised controller on the kit's transistor-level cells: four channel frames at 1, 5, 20 and 50 uA, then a frame with one wrong key bit after which the pad must be off, and last a voltage frame read at 0 A with vsen at 1.2 V behind 50 kohm. It takes 15 to 20 minutes a corner, so it runs outside CI and stands in `signoff/pending`. It has not been run since the precharge reference, nor at ss_hot_lv. On the tree before the reference it was run at tt only (`signoff sim signoff/frames/frames.toml function_frames --corner tt`, 33 minutes on a loaded machine), and read a worst gain error of 0.073%, 16.7 nA on the pad after the wrong key and a read error of 0.26 mV in the voltage frame. On the core before its redraw it read 0.052% and 12.4 nA at tt. The other three corners were last run on the circuit before the guarded steering and the larger copier, which read 0.049% at ss_cold, 0.062% at fs_cold_hv and 0.049% at ff_hot, and 13.0, 9.3 and 5.9 nA after the wrong key.

`make crossings` runs each block's shortest bench once at the pairings of process, temperature, supply and passives that the specification's ranges allow outside the five corners, and writes its figures to `doc/crossings.rst`. On the circuit of commit e0fa795, with the core's first drawing and the precharge block as a schematic (65 runs in 17.7 minutes, none failed), every row judged there is met. They have not been run again since the core and the pad path were drawn. The settling and enable cases that missed at ss, 125 C and 3.0 V on the resistor bias are now the locked corner ss_hot_lv, and the crossings read:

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
    make layout                # draws the drawn blocks into build/gds and their LEF abstracts into build/lef
    make layout-png            # the layout plots in doc/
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
| layout/ | the klayout.db scripts of the drawn blocks, their shared device and row drawing, the LEF writer, the ESD path's own extraction and the plot script |
| measure/ | measurement code used by the benches |
| signoff/ | configurations, the copy of the locked limits, and the pending list |
| tests/ | pytest, own cases, fixtures and planted faults |
| doc/ | datasheet, design review, design failures, crossings |

`signoff` is a required tool. It judges the project, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`, which CI prints.
