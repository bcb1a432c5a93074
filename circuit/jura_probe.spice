* JURA-PROBE analog current test port

.subckt jura_probe vdd vddl vss iin0 iin1 iin2 iin3 en pre sel0 sel1 sel2 sel3 range vsense vsen pad

* control bits into the vdd domain
xshift_en en en_h en_hb vdd vddl vss level_shifter
xshift_pre pre pre_h preb_h vdd vddl vss level_shifter
xshift_sel0 sel0 sel_h0 selb_h0 vdd vddl vss level_shifter
xshift_sel1 sel1 sel_h1 selb_h1 vdd vddl vss level_shifter
xshift_sel2 sel2 sel_h2 selb_h2 vdd vddl vss level_shifter
xshift_sel3 sel3 sel_h3 selb_h3 vdd vddl vss level_shifter
xshift_range range range_h rangeb_h vdd vddl vss level_shifter
xshift_vsense vsense vsense_h vsense_hb vdd vddl vss level_shifter

* current path
xmux iin0 iin1 iin2 iin3 nin cout sel_h0 sel_h1 sel_h2 sel_h3 selb_h0 selb_h1 selb_h2 selb_h3 en_h vdd vss steering_mux
xprecharge nin g2 x g4 out cout cout pre_h preb_h en_h en_hb vdd vss precharge
xcore nin g2 x out g4 g4 range_h rangeb_h vdd vss drccm_core
xswitch out inner switch_on vss pad_switch
xesd pad inner vdd vss pad_esd
xclamp vdd vss supply_clamp

* voltage path, and the pad switch interlocked with it
xsense inner vsen en_hb vsense_h vsense_hb switch_on vdd vss voltage_sense

* estimated wires between blocks
cwire_nin nin vss 60f
cwire_g2 g2 vss 40f
cwire_out out vss 80f
cwire_inner inner vss 60f
cwire_pad pad vss 150f
cwire_en_h en_h vss 80f
cwire_pre_h pre_h vss 40f
cwire_preb_h preb_h vss 40f
cwire_range_h range_h vss 40f
cwire_rangeb_h rangeb_h vss 40f
cwire_vsense_h vsense_h vss 40f
cwire_vsense_hb vsense_hb vss 40f
cwire_switch_on switch_on vss 40f
cwire_vsen vsen vss 60f

.ends jura_probe
