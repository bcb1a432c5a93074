Design failures
===============

Each note gives what failed, the run that showed it, its cause and the fix. Where a row took more than one attempt, each attempt is listed. "The full run" is ``signoff run signoff/jura_probe.toml`` on the tree that carried the change; "one bench" is ``signoff sim signoff/jura_probe.toml BENCH --corner CORNER``.

Diode card residuals
--------------------
The kit's plain pd2nw and pw2nd diode cards carry about 1e-9 ohm of internal series resistance. With 250 um2 or more in one instance, the operating point left a KCL error of about 0.12 mA at the pad, and the mismatch bench read a gain of -2.3. The fix was the kit's _esd diode cards, which have no internal series node and a 1.1 ohm resistor outside it (``signoff sim signoff/jura_probe.toml mismatch --corner tt`` then read 10.001). The drawn diodes later moved back to the plain cards, with the internal resistance set to zero on each instance (Pad ESD path on plain diode cards, Balance junction on the plain card).

Clamp wider than the model bins
-------------------------------
A single 2400 um clamp NMOS found no model, because the 5 V NMOS cards stop at 1010 um. The clamp is three 800 um devices.

Settling at 200 nA
------------------
Row ``settling``, 20 us.

1. First transistors: 44.1 to 66.2 us, worst at ff_hot (the full run). The copier's tail collapsed when pre fell and kicked the joined line by 22.6 mV at tt, and the 200 nA diode then settled the whole line (tau 6.8 us at tt, 8.3 us at ff_hot).
2. Copier biased through the handover, an NMOS output switch, loads at W 40 L 20: the kick was gone, but the copier's systematic offset (1.4 mV at tt, 4.5 mV at ff_hot, loads near 1.0 V against an output near 0.55 to 0.71 V) set the row at 21 us at tt and 32 us at ff_hot.
3. Offset first: the input pair moved to weak inversion (PMOS W 120 L 10), PMOS cascodes hold both pair drains at one step below the tail, and the NMOS loads are cascoded (W 80 L 20 under W 40 L 2 cascodes), so both load drains sit at one voltage whatever the line level. The output switch is two NMOS in series, on en_h and on pre_h, and the join control's pull-up is slow, so the output switch opens before the join closes. Settling now reads 8.0 to 8.7 us at the four corners (the full run). The join error (g2 less nin just before the join) is 0.06 mV at tt, 0.23 mV at ss_cold and 0.40 mV at ff_hot (``settling`` bench, one corner each). The systematic offset at ff_hot is therefore still twice the 0.2 mV that the copier was designed for; the row is met with it.

Over 30 mismatch samples at tt the join error has a sigma of 0.64 mV, and settling spreads from 8.0 to 19.7 us, under the 20 us of the ``settling_mismatch`` row but with little margin: the copier's random offset, not its systematic one, now sets the tail of the distribution.

Copier offset over mismatch
---------------------------
Row ``settling_mismatch``, 20 us over 30 samples at tt, and a join-error sigma of at most 0.35 mV over 100 samples (``make settling_mismatch100``, seed 11). Before this change the 100-sample run read 8.0 to 21.5 us with a join-error sigma of 0.54 mV, one sample past 20 us. A 1 mV step on each device's gate, scaled by the kit's threshold spread, split the random offset into the pair's 0.49 mV, the loads' 0.21 mV and the NMOS cascodes' 0.16 mV (the loads sit close to triode, so the cascodes' threshold moves their current). This estimate matched the sample runs within 0.01 mV and was used to screen every attempt below.

1. Loads at L 50 um: the kit's NMOS cards stop at L 20 um, so every sample failed.
2. Loads widened to W 200 L 20 with a 2.5 times pair: 0.343 mV against 0.355 mV with the old loads. At L 20 a wider load gains in gm what it loses in threshold spread.
3. Loads stacked as two W 100 L 20 in series: about 0.30 mV, but ``copier_pm_200n`` fell to 48.8 deg at tt, because the mirror's doublet moved down to the crossover. Two W 40 L 20 in series kept the area but ran out of headroom under the output at ff_hot (41 mV of systematic offset).
4. A pair of four times the area with the old cascodes: ``copier_pm_idle`` 54.9 deg at tt. With the cascodes at four times their area and 12.5 pF of compensation, ``copier_pm_200n`` read 56.0 deg at fs_cold_hv, too little margin.
5. A pair of W 380, the cascodes at four times their area and 8 pF in series with a 6.2 kohm res_high_po (a zero near 3 MHz): the idle margin came back to 65.7 deg or more, but ``enable_settling`` read 32.9 us at ss_cold. In the enable case x collapses and g4 kicks late in the pre window, and the wide pair's gate and well capacitance pull nin about 30 mV under its final value, which has not recovered when pre falls. With 10.4 pF it read 30.4 us and with 12.8 pF 23.0 us.
6. The pair at W 420 L 10 (4200 um2), the NMOS cascodes at W 80 L 4 (four times their area, same W/L), the loads as they were and 12.5 pF of compensation: a join-error sigma of 0.30 mV over 100 samples (seed 11) and every row met on the landed mux, but with less margin. ``copier_pm_200n`` read 57.6 deg at fs_cold_hv, ``pad_recovery`` 18.1 us at ff_hot (it read 6.2 us), and ``settling`` 15.6 us at ss_cold. With the guarded mux beside it, ``enable_settling`` read 18.9 us at ss_cold, and 22.4 us or 28.5 us with the guard line held off or held on throughout (``enable`` bench at ss_cold on scratch copies), so the row sat on an edge that any small change moved.
7. The cause was the pair's well, which was tied to the tail. In weak inversion most of the gate capacitance goes to the body, so the whole 4200 um2 coupled nin to the tail, and the tail follows the lower input. When x collapses late in the enable window, g2 and cout are kicked down, the tail follows cout and pulls nin about 30 mV under its final value, and nin has not recovered when pre falls. With the well on vdd the same design enabled in 8.1 us at ss_cold, but the gate capacitance then loads nin, which read 4.19 pF at ss_cold against the 4 pF of the ``nin_cap_200n`` row (``oppoint`` bench).
8. Kept: the well on vdd and the pair at W 340 L 10 (3400 um2), with the cascodes and compensation of attempt 6. nin reads 3.78 pF at ss_cold, and CI's 30 samples read a join-error sigma of 0.307 mV (0.326 mV at W 300, 0.277 mV at W 420, all with the well on vdd; ``settling`` bench at tt). Over 100 samples (``make settling_mismatch100``, seed 11) settling takes 8.0 to 16.5 us, inside the 20 us with 3.5 us to spare, but the join-error sigma reads 0.374 mV, over the 0.35 mV aimed at. The same run on the redrawn core (every mirror device one two-finger instance) read 8.0 to 16.5 us and 0.317 mV, within it. The static estimate gives 0.331 mV, of which the pair is 0.291 mV (its threshold spread alone) and the loads 0.146 mV, so the pair's area, which the ``nin_cap_200n`` row now bounds, is what is left to trade.
9. A well driven by a small PMOS follower of nin, so that the pair's gate capacitance is bootstrapped without the tail's kick, with the pair back at W 420: nin read 2.10 pF at ss_cold, but ``enable_settling`` read 29.1 us at ss_cold and ``copier_pm_200n`` 58.0 deg at fs_cold_hv (``enable``, ``oppoint`` and ``copier`` benches on a scratch copy). Not kept.
10. The crossings found the copier too slow at ss, 125 C and 3.0 V (``signoff sim signoff/crossings/crossings.toml BENCH --corner ss_hot_lv``), where the resistor bias gives the least current: with attempt 8, ``settling`` read 23.9 us with 2.5 mV of join error and ``enable_settling`` 21.9 us, and ``enable_settling`` 20.04 us at ff, 125 C, 3.0 V (``ff_hot_lv``). The landed copier had read 8.1 and 12.4 us at ss_hot_lv. The copier is not settled when pre falls, because 12.5 pF on the same tail current settles more slowly: with 8 pF the join error halved (16.1 us), and with the guard line held off nothing changed.
11. A tail of six times the bias branch (W 60 L 4), since in weak inversion every pole of the copier scales with its current and the phase margin stays: ``settling`` read 9.8 us and ``enable_settling`` 16.8 us at ss_hot_lv, but ``enable_settling`` read 35.2 us at fs_cold_hv, a locked corner, and the systematic join error at ff_hot rose to 0.71 mV (10.4 us). Eight times the bias branch left 1.7 mV at ff_hot (18.5 us), where the loads run out of room under the output. Not kept: attempt 8 stands, and the three crossing misses stand in ``signoff/pending``. A copier bias that does not follow the supply, planned with the drawing of the precharge block, is the next step.

Copier reference that does not follow vdd
-----------------------------------------
Rows ``settling``, ``enable_settling``, ``pad_recovery`` and ``copier_join_error`` at ss_hot_lv, with the precharge bias replaced by a beta multiplier on res_high_po. With the benches' sources corrected, the resistor bias read 33.99 us and a join error of -3.71 mV at ss_hot_lv, and 8.045 us and 0.007 mV at ss_cold (``signoff sim signoff/jura_probe.toml settling --corner ss_hot_lv`` and ``--corner ss_cold``).

1. A tail of eight reference units, the cascode bias on one unit into a diode of half the width (W 6 L 10) and the pcas sink at the same W 6 L 10, meant to keep each branch at its former current density: ``settling`` read 18.64 us at ss_hot_lv (-0.40 mV), 15.66 us at ss_cold and 8.03 us at ff_hot (0.24 mV), but ``enable_settling`` read 47.2 us at tt, 35.8 us at ss_cold and 64.4 us at fs_cold_hv (``settling`` and ``enable`` benches at each corner). nin fell to 0.43 V at tt, 0.28 V under its final value, while the copier slewed g2 down. Four tail units with the same cascode bias enabled in 8.03 us, and the same tail with the cascode bias back on the landed ratio (two units into W 12 L 10, the pcas sink W 12 L 10) enabled in 8.03 us and settled in 8.22 us at ss_hot_lv with -0.09 mV (scratch copies of the ``enable`` run at tt and the ``settling`` run at ss_hot_lv). The pcas sink takes a quarter of the tail, as in the landed copier, and that ratio was kept.
2. With the wrong cascode bias of attempt 1, the tail alone at ss_hot_lv: six units -0.82 mV (19.43 us), seven -0.48 mV (17.14 us), eight -0.40 mV (18.64 us) and ten -0.88 mV (27.35 us) (scratch copies of the ``settling`` run). More tail is not better there.
3. The pad hold ended by the boost pair's own balance, xboost_ref's drain current mirrored into the timer: while the pad sits at 0 V, g4 is high and xboost_x is cut off, so xboost_ref keeps the whole tail and the hold never saw the pair out of balance. The hold read 1.31 us and ``pad_recovery`` 43.7 us at ss_hot_lv (``padstep`` bench).
4. A small PMOS on x (W 0.42 L 20) on the boost pair's tail: xboost_ref holds the tail node, so the small device, in strong inversion, took 0.1 uA of the 2.3 uA tail. Hold 1.67 us, ``pad_recovery`` 45.4 us at ss_hot_lv (scratch copy of the ``padstep`` run).
5. A copy of the boost pair on a tail of its own (a tenth unit), mirrored into the timer. With 0.5 pF on the timer the hold read 3.97 us and ``pad_recovery`` 27.2 us at ss_hot_lv, with 1.2 pF 5.24 us and 17.3 us, and with 2 pF 7.04 us and 6.99 us (scratch copies of the ``padstep`` run). The copier needs about 3 us after x has recovered to settle g2 at ss_hot_lv. With 2 pF, at ff_hot the x side of the copy (W 1 L 8 against W 20 L 1, as the boost pair) ran in strong inversion with its body 3.5 V above its source, and took only 0.30 of the 0.55 uA tail with x at 0 V, so the timer was never held: hold 2.56 us and ``pad_recovery`` 45.81 us at ff_hot (``padstep`` bench).
6. The copy on about 0.1 uA (W 1 L 20), its x side at W/L 1 and its cout side at W/L 96, and the timer charged by the same 0.1 uA into 0.4 pF. With the mirror into the timer at twice the copy's diode, the hold read 3.86 us and ``pad_recovery`` 22.06 us at ff_hot; with four times, 5.12 us and 16.31 us at ff_hot and 9.96 us and 9.98 us at fs_cold_hv (scratch copies of the ``padstep`` runs). Taken with four times, and replaced after attempt 7.
7. Attempt 6 met every transient row, but its timer (a latch: phold held the timer low through the boost copy's mirror) left the DC solutions of the whole circuit unconverged. ``signoff sim signoff/jura_probe.toml mismatch --corner fs_cold_hv`` read a gain of 4.02 with the pin at 11.8 uA after ngspice fell back to a transient operating point, the gain bench read -1.95 to 61.7 at three crossings (``make crossings``) and the model bench at fs_cold_hv fitted with 72% error. A 100 Gohm diagnostic resistor on any node of the timer loop (scratch copies of the gain run at sf_cold_lv) brought every sweep back, and so did the first pad hold with its det node, which has no feedback. The reference's start-up node, held only by its pull-up, also failed the DC operating point at fs_cold_hv on its own, which a small sink on ref_gate (15 nA at tt) cured.
8. The first pad hold on the reference, with det charged to a clamp of three NMOS diodes instead of vdd and drained by a fifth of a reference unit: the hold read 3.7 us at ff_hot (``pad_recovery`` 27.6 us) and 16.7 us at fs_cold_hv (``padstep`` bench at each corner). The clamp falls with the threshold while the reference current rises with temperature, so the two compound.
9. Kept: the same clamp, drained by 1.5 Mohm of res_xhigh_po into 4 pF, so the hold is RC ln(V_clamp / V_trip), where clamp and trip both follow the NMOS threshold. The hold reads 8.1 us at ff_hot to 12.5 us at fs_cold_hv, ``pad_recovery`` 6.4 to 12.7 us and ``pad_recovery_recommit`` 9.0 to 12.8 us (``padstep`` and ``recommit`` benches at the five corners). ngspice gives res_xhigh_po no temperature coefficient, so the hold's spread over temperature in silicon is not simulated.

With attempts 1 and 9 kept, the reference runs at about 2.4 uA a unit at tt. Over the 30 mismatch samples at tt (``signoff sim signoff/jura_probe.toml settling --corner tt -j 2``, with attempt 6's pad hold, which does not act in that case) settling took 8.02 to 18.29 us, with a join-error sigma of 0.41 mV against about 0.31 mV on the resistor bias, On the kept design, with the wider steering switches beside it, CI's 30 samples read 8.0 to 13.9 us with a join-error sigma of 0.32 mV (CI run of 311883b), so the larger spread of that earlier draw was not repeated.

Steering switch drop at ss_hot_lv
---------------------------------
Row ``mux_drop``, 50 mV across the selected pair at 50 uA. At ss, 125 C and 3.0 V the gate sees 3.0 V and the sources sit near 1.25 V, so body effect and the hot slow threshold (about 1.04 V) leave the pair about 0.7 V of overdrive.

1. The W 12 um pair as it was: 74.3 mV with the benches' old sources and 66.9 mV with the corrected ones (``mux_switch`` bench at ss_hot_lv). The pin carried 50.07 uA and the drop split 34.3 mV outer and 32.6 mV inner, so it is the switches' drop and not the readout's.
2. One switch at W 30 um and the other at W 12 um: 46.2 mV either way round (scratch copy of the ``mux_switch`` run at ss_hot_lv). Two W 18 um switches give 44.2 mV with less gate and junction, since both switches have about the same overdrive.
3. Two W 16 um switches: 49.6 mV, under the limit with no margin (same copy).

Kept: every select and park switch at W 20 um (39.8 mV at ss_hot_lv, 24.5 mV at ss_cold), and the balance junction on nin grown from 4.2 to 6.6 um of edge to cancel the wider junctions (input loss 0.026 nA at ff_hot). The pin steps grow with the gate charge, to at most 266 mV (gain 10) and 154 mV (gain 100), and nin gains about 50 fF.

Bench sources at the slow corners
---------------------------------
Every row read at a stated current. The benches' cascoded PMOS sources gave 232 nA for a stated 200 nA at ss_cold and 246 nA at ss_hot_lv, and 53.6 uA for 50 uA at ss_hot_lv, while tt, ff and fs read within 0.2%. A stand-alone run of the source showed the error growing with the voltage across the output cascode (1.22 times the reference with the pin at 0.5 V, 1.13 at 1.5 V, at ss with the signoff's HSPICE compatibility) and gone without that compatibility. The output cascode's drain-to-well current at 4 to 5 V across it reached the pin. Lowering the source's supply from 5.5 V to 4.0 V only cut the error to 0.5 to 8%. With both cascodes in wells tied to their own sources, that current returns through the mirror's branch, and the pin reads within 0.5% of its reference from 50 nA to 50 uA, pin 0.5 to 1.5 V, at tt, ss, ff and fs at -40 and 125 C. Every bench now prints the pin current it ran at, within 0.44% of the stated current in every run (worst 50.22 nA for 50 nA at ss_hot_lv). On the resistor bias of the copier this moved ``settling`` at ss_hot_lv from 25.83 to 33.99 us and ``line_tau_200n`` from 7.58 to 9.23 us there (``settling`` and ``oppoint`` benches).

Enable onto 200 nA
------------------
Row ``enable_settling``, 20 us.

1. First transistors: 44.2 to 66.2 us, worst at ff_hot. x overshot, N3 emptied the N4 gate, and only P2's Iin/4 refilled it, on top of the join kick above.
2. A boost current into reg gated by pre_h: the N4 gate recovered, but the boost switching off at the end of pre displaced x and kicked the line through N2's gate.
3. The boost became a pair that is always biased with the copier: it compares x with the copier's output and pours its tail into g4 only while x sits well below the line, so nothing switches at the end of pre. The row now reads 8.0 to 15.1 us, worst at ss_cold (the full run). The pair lives in the precharge block rather than in the core, because it shares the copier's bias.

Pad recovery
------------
Row ``pad_recovery``, 20 us: the pad is held at 0 V with the port on at 200 nA, then stepped to 2.3 V.

1. First transistors: 28.4 to 49.8 us, worst at ff_hot: only P2's Iin/4 recharged the N4 gate.
2. With the always-on boost pair of the enable fix: 25.4 to 43.2 us, worst at ff_hot. The N4 gate now recovers in about 2 us, but with the pad at 0 V x sits at 0 V, N2 is in triode, and as x comes back N2's gate charge kicks the joined line by about 90 mV, which N1 at 200 nA settles again with the line's 8 us time constant.
3. Pad hold: while out is below the window, a sense inverter on out raises phold, which opens the join and closes the output switch, as in the pre window. The copier then holds g2 at nin, and N2's charge lands on the copier. A capacitor on det, discharged by a tenth of the bias current, holds phold for some microseconds after out returns, while the boost refills the N4 gate, and the line is then handed over as at the end of pre.

   - A first cut sensed x against the copier's output. It met the row on the schematic, but in regulation x sits up to some 70 mV below the line level (fs_cold_hv, above 14 uA), where the comparator tripped, opened the join and latched there: the full run read gain_min 1.93 and pad_flatness 117%. Sensing out instead leaves 0.7 V or more of margin inside the window.
   - With 0.45 pF on det, the schematic core met the row at all four corners (4.3 to 8.8 us, one bench at each corner on a scratch configuration that kept the core's schematic), but the extracted core read 31.1 us at ff_hot (the full run): its N4 gate recovers more slowly, and phold fell while g2 still sat 13 mV above nin. With 0.8 pF on det the extracted core reads 6.2 to 12.4 us, worst at ss_cold (the full run). At the cold corners phold now outlasts the pre window of the re-commit procedure, whose row reads 9.0 to 14.3 us, worst at fs_cold_hv.

The datasheet's procedure of re-committing the frame after the pad has left the window is still measured as its own row, ``pad_recovery_recommit``.

Input loss at low currents
--------------------------
Row ``input_loss``, 0.4 nA, with the rows ``gain_quiet_min``, ``gain_quiet_max``, ``gain_quiet_200n_min`` and ``gain_quiet_200n_max``. Current that leaves nin, or the selected path ahead of it, is not divided by the mirror's gain, so it sets the floor of the low currents.

1. Landed mux (one L 0.5 um NMOS of W/L 30 on each path): the gain bench read an input loss of 0.98 nA at 200 nA and 1.03 nA at 50 nA at ff_hot with the other channels at 50 uA, and 2.02 and 2.07 nA with them quiet (``gain`` bench, ff_hot, on the tree before the change). A deselected switch has a quiet pin near 0 V on one side and about 0.6 V of nin on the other, so its short channel leaks by barrier lowering, and the selected channel's own park switch leaks the same way into its idle dummy. The locked 200 nA rows still held (gain 9.898 with quiet neighbours).
2. Guarded switches: each path is two W 12 um switches in series, and the middle node of every open path is held at the copier's copy of nin through a weak switch, so the inner switch has almost nothing across it. A balance junction (pd2nw to vdd) on nin was first sized at 20 um of perimeter after a trial with W 30 um switches. With the narrower single-strip switches the n+ junctions on the selected path take only about 0.42 nA at 125 C, and the junctions on x add about 2 nA at the pad (0.21 nA referred to the input), so 20 um over-compensated to -0.72 nA at ff_hot.
3. W 14 um switches dropped 37 mV at 50 uA at ss_cold, more width than the 50 mV row needs. With W 12 um switches (43.5 mV) and the balance junction cut to 4.2 um of perimeter, the loss reads 0.044, 0.021, 0.025 and 0.016 nA at tt, ss_cold, fs_cold_hv and ff_hot, equal with busy and quiet neighbours to 0.00001 nA, and 0.019, 0.024 and 0.035 nA at ss 125 C, ff 125 C 3.0 V and ff -40 C (``gain`` bench at each corner, the last three with ``--at``).

Pad leakage at ff_hot
---------------------
Row ``pad_leakage``, 20 nA, with 5.5 V on the pad and the port off.

1. First transistors: 118.5 nA at ff_hot. About 83 nA went through the L 0.5 um pad switch (drain-induced barrier lowering), the rest through the primary diodes.
2. g2 is held low while en_h is low, so the pad switch is stacked on an off N2, and the primary diodes are two 1 x 25 um fingers each way. The row now reads 8.1 nA at ff_hot, of which 5.6 nA is the switch's share and 2.5 nA the diodes' (``leakage`` bench, ff_hot). The kit's ESD diode cards drop the same 1.1 ohm per instance at high current whatever their size, so the strike bench cannot size a diode; the strike's peak stays at 6.1 V with these diodes (``strike`` bench).

The g2 capacitance measurement
------------------------------
The ``oppoint`` bench first read g2 alone at 10 and 100 MHz. With the copier's 8 pF compensation behind the output switch, g2 read 25.1 pF at 10 MHz and 21.2 pF at 100 MHz, over the bench's 2% flatness check, so the bench printed no figure. With the extracted core the line's wiring resistance also spreads g2 above about 30 MHz, so g2 alone has no flat band. g2 is now the joined line less nin, both read at 1 and 10 kHz where they are flat.

The planted N2 fault after extraction
-------------------------------------
The planted fault that put one N2 unit's gate on vss in the core's schematic stopped moving any figure once every bench simulated the extracted core, since the schematic is then only compared by LVS. That fault now runs in ``signoff/drccm_core.toml``, where LVS catches it, and the models configuration carries a new circuit fault in the steering mux (channel 0's park switch on the select line), which the ``gain_5u`` row catches.

Model fit
---------
Row ``model_agreement``, 0.3%, with the planted fault ``sense_source_on_out`` (the pad hold's sense current source wired to out, about 0.5 uA taken off the pad current).

1. The first model had a constant offset current beside its leakage term, and its headroom term was free in sign and width. It met the row on the clean circuit (0.011% at tt), but it also fitted the planted fault: a negative headroom slope, a 2 V wide knee and a -0.75 uA offset brought the fault's error down to 0.277% at tt, under the limit (``signoff sim`` of the model bench at tt on a patched copy).
2. The offset term is gone, since the architecture's equation has none and the clean circuit's offset is 0.3 to 0.5 nA (0.02% at 200 nA). The headroom term must grow with the input current and keep a knee of 0.01 to 0.5 V, and the leakage's activation energy stays between 0.55 and 1.4 eV. On the same transistor runs the clean fit then reads 0.022% and the fault 30% (the fit repeated on the runs' saved sweeps).
3. At ff_hot the faulty path sources current at 100 nA, and the fit, which weighed each point by its own pad current, stopped on a negative value. The fit now weighs every point by ten times its input current, which stays defined, and the fault reads 47% there.
4. At fs_cold_hv, -40 C and 70 uA the copy falls off a cliff between a pad of 1.3 V and 1.2 V (gain 8.3 at 1.2 V), not along a soft knee. The headroom term then took a 28 mV knee to follow that one point, and the agreement inside the window fell to 0.19% (the whole run before this change). The fit now stops at a pad of 1.3 V, and the four corners read 0.015 to 0.021% on the same sweeps.

Key frames on the transistor-level controller
---------------------------------------------
The function bench is meant to drive the port by key frames through the synthesised controller on the kit's transistor-level cells, at every corner. ``bench/function_frames.sp`` does so, with four channel frames and one frame with a wrong key bit.

1. With the kit's cells as they are, a flip-flop's inner nodes carry no diffusion or wiring capacitance, and their charge falls below ngspice's charge tolerance, so the timestep control does not see them. A long step across a clock edge then left latches in wrong states. With trtol 1 alone the port never turned on (five shift bits lost), and with trtol 1 and chgtol 1e-15 over the whole run every frame committed, but a run that kept the serial clock running through every 8 us pre window passed signoff's 30 minutes.
2. Breakpoints after every tester edge, from sources that drive nothing, were meant to keep the steps short only while the cells switch. With 2.25 ns of breakpoints the second frame lost a clock edge. With breakpoints every 0.5 ns for 10 ns after every edge, a two-frame trial committed both frames at tt, but the whole bench then committed no frame at tt and stopped at ss_cold with "timestep too small" (``make frames``), while fs_cold_hv and ff_hot passed.
3. trtol 1 and chgtol 1e-15 with KLU and bypass, the serial clock running through the first pre window only and stopping one byte after the 24th bit in the others, and the pad read 25 to 30 us after the wrong key: 0.051% and 12.5 nA at tt, 0.049% and 13.0 nA at ss_cold, 0.062% and 9.3 nA at fs_cold_hv, 0.049% and 5.9 nA at ff_hot, at about 15 minutes a corner. That would take CI past its 30 minutes beside the other benches (the whole of CI took 28.7 minutes without it), so the bench runs as ``make frames``, and the locked function rows are judged in CI by the bench that drives the port's control pins.

N1b gate switch too weak
------------------------
Row ``mux_pin_step``, 500 mV, in the gain-10 path after the low range was added. The first N1b gate switch was an NMOS of W 0.42 um, L 4 um, the least that carries no DC current. At ss_cold and 3.0 V its gate has only about 0.6 V of overdrive with nin near 1.3 V, so it charges N1b's 2.8 pF of gate at about 0.4 V/us. At a switch from the 200 nA channel back to the 50 uA one, N1b's gate lagged nin, N1a alone had to sink 50 uA, nin rose to 1.64 V and the joining pin to 5.3 V: 3678 mV (``signoff sim signoff/jura_probe.toml mux_switch --corner ss_cold --schematic``). Switches of W/L 0.5 and more bring the step back to 323 mV (W 1 um L 2 um 323.7 mV, W 2 um L 2 um 323.6 mV, W 4 um L 1 um 322.8 mV). We took W 1 um, L 2 um for both switches of the pair, which leak about 20 pA from nin at ff_hot when off (0.56 to 1.3 V across, gate at source, junctions included).

Range-ratio calibration current
-------------------------------
Row ``gain100_calibrated``, a sigma of 0.7% for the 50 nA read after the range ratio is divided out. Over 30 samples at tt (``signoff sim signoff/jura_probe.toml mismatch100 --corner tt --schematic --samples 30``, with every overlap current printed) the calibrated sigma was 0.582% with the ratio read at 200 nA, 0.769% at 500 nA, 0.929% at 1 uA, 1.06% at 2 uA and 1.18% at 5 uA, against 0.89% for the uncalibrated gain at 500 nA. The higher the calibration current, the more N1a's gm/Id there differs from its value at 50 nA, so less of its offset cancels. The procedure and the bench use 200 nA, the lowest current of the overlap.

Simulation time of the redrawn core
-----------------------------------
Every mirror device as the same two-finger instance took the extracted core from 78 devices and 1081 resistors to 326 devices and 4202 resistors. Under the signoff's ngspice settings (HSPICE compatibility) almost every DC point of the extracted core fails its first Newton solve and falls back to gmin stepping. The core bench's 2100 linear points took 13.6 minutes a corner, and the gain bench 10.6 minutes at tt against 4.3 before, which would take CI past 30 minutes.

1. Iteration and tolerance options on a short core sweep (112 points, 31 s): itl2 of 20 or 500, gmin 1e-15, rshunt, vntol, reltol, abstol, pivtol, pivrel and the Sparse solver changed nothing or made it slower, and gminsteps 0 took 53 s.
2. The 357 resistors above 1 Gohm that Magic's network reduction leaves in parallel with short paths: removing them changed nothing (29 s).
3. Without HSPICE compatibility the same sweep took 6.3 s, with the same figures, but it also changed the mismatch draws (8 samples at tt: 9.9507 to 10.026 against 9.9677 to 10.028), so the compatibility mode was kept.
4. KLU as the solver (``spice.options = "klu"``): 16.4 s on the short sweep with the same figures, and the gain bench at tt 7.4 minutes with every figure equal to 5 digits. Taken for both configurations, since no bench uses ``.noise``.
5. The core bench sweeps the gain bench's twelve currents (1 to 50 uA, about 1.43 times apart) and ten low-range currents (50 nA to 5 uA, about 1.67 times apart) instead of a linear grid: 1.7 minutes a corner (``signoff sim signoff/drccm_core.toml core --corner ff_hot``), 0.053% and 0.269% at ff_hot against 0.0553% and 0.229% on the linear grid.

Line time constant of the redrawn core
--------------------------------------
Row ``line_tau_200n``, 9 us: the joined line's capacitance (nin and g2) over gm1 at 200 nA. The core redrawn as 121 identical two-finger instances put about 1 pF more on g2 than the core of ten-finger units (22.82 against 21.85 pF at ff_hot), of which the extraction gives 1.24 pF of wiring to vss and 0.46 pF to x. N2's gate area and gm1 are unchanged.

1. The core as first drawn: 9.21 us at ff_hot (the full run), 7.58 us at tt.
2. Gate bars of 0.5 um instead of 1.14 um on every column: 9.18 us (``signoff sim signoff/jura_probe.toml oppoint --corner ff_hot``). Kept.
3. N5 and N3 as two instances instead of three, 0.2 pF less gate on g2: 9.10 us on the same bench. Not kept, because it lowers the regulation loop's bias by a third, and the loop and settling rows were not run on it.
4. The compact core of the next section, with 312 fF of wiring on g2: 8.79 us at ff_hot and 8.89 us at ss_hot_lv (``signoff sim signoff/jura_probe.toml oppoint``, one run at each corner). Kept, and the row left ``signoff/pending``.

Compact core
------------
The core's area (at most 30,000 um2 in the plan), its g2 wiring (at most 0.5 pF) and ``line_tau_200n``. The core is now three rows of 39 two-finger islands. N1a sits at the centre with N1b, N5 and N3 round it on one centroid, N2 takes every other place, and a gate net runs from island to island in poly along a row, so most of g2 has no metal at all. The source bands run in metal1 over the tap rows between the island rows. The cell is 174.95 by 126.44 um (22,121 um2 against 55,596), g2 carries 312 fF of wiring (213 fF to vss, 86 fF to x and 13 fF to the rest) and nin 51 fF, read from the extracted netlist of ``signoff run signoff/drccm_core.toml``. That run reads ``core_gain`` at 0.028 to 0.056% and ``core_gain100`` at 0.220 to 0.272% over the five corners, and the strap fault at 2.81 to 3.65%.

1. Tap rows 0.42 um wide with their contacts 0.125 um in from the edges. Magic's latchup rule LU.2 flagged 108 points across the middle of the top island row, 14.93 um from the nearest tap contact, where the rule's grow reaches 14.915 um (``signoff run signoff/drccm_core.toml --only drc``).
2. Tap rows 0.29 um wide. Magic regenerates the tip implant 0.185 um off every tap, which left 0.66 um between neighbouring rows against the 0.7 um of hvntm.2 (both decks). Rows of 0.33 um with their contacts 0.08 um in pass both rules, and the middle of an island stands 14.885 um from a contact.
3. The tap rows contacted every 0.34 um. The extracted netlist held 54,751 resistors, 53,395 of them on vss. With a contact every 3 um vss kept 10,879, and the gain bench took 7.0 minutes at ss_cold (``signoff sim signoff/jura_probe.toml gain --corner ss_cold``).
4. Two contacts instead of ten on every source strip, or the guard ring contacted every 3 um: 11,172 and 11,409 resistors on vss, so neither was kept. The count followed the terminals on vss rather than the contacts, since the extraction's network reduction meshes the terminals of one net together, and the dummy rows, drawn as an island a column, put 82 one-finger dummies among them.
5. Each dummy row as one island across the array: 4,612 resistors on vss and 5,968 in all, against 4,202 for the core before. The gain bench took 4.5 minutes at ss_cold, against 3.7 minutes for the core before in a run beside it. Kept.
6. No contacts from the tap rows up to the source bands, so a tap row reaches metal through the ring alone: 2,442 resistors on vss and 3,798 in all. The gain bench took 2.9 minutes at ss_cold, against 3.1 minutes for the core before in a run beside it. Kept.

The strap fault moved to the new drawing. The source strap over the upper fingers of the 17 N2 instances at the left end of the top row stops short of its band and returns through 36 um of local interconnect, about 2.6 kohm, to the guard ring. That strap carries 8.5% of N2's current (the upper halves of 17 instances), against 10% before, so its path is longer than the few hundred ohms of the old fault.

Drawn precharge block
---------------------
The block's own rows (``signoff run signoff/precharge.toml``) and its wiring budget of 0.3 pF on nin and 0.2 pF on g2. The block is drawn in rows by ``layout/precharge.py``: every terminal rises in metal2 to a metal1 track in the channel above its row, and nets that reach more than one channel run on metal2 trunks at the left. The input pair is eight columns (xplus and xminus in the order A B B A A B B A), all in one n-well on vdd with a dummy finger at each end, the load mirror four columns in common centroid and the cascodes four halves A B B A.

1. The first drawing failed both decks: psdm.1 and m1.2 in KLayout's, met1.2 in Magic's, where the dummy fingers stood 0.6 um from the active ones, and Magic's LU.3 in the 147 um pair columns, whose p+ diffusion lay more than 15 um from an n-tap. A 1.0 um gap and n-tap strips between the columns fixed both.
2. KLayout's nsdm.1, where the n-tap strips stopped 0.35 um short of the ring's implant. They now run into the ring.
3. nin over its budget. The pair interdigitated finger by finger (A B A B) in six columns, with three metal2 spines over every gate and the compensation MIM above the pair, read 411 fF on nin. Keeping the strips' metal1 off the gates gave 400 fF, gate contacts through a narrow neck, both MIMs off the pair and the line switches beside it 305 fF. That build also failed LVS, because xdet_cap's metal4 lead crossed xcomp's top plate and joined det to cout. One device a column gave 237 fF and drain collectors off the gates 218 fF. Kept, at the cost of interdigitation by column rather than by finger.
4. rdet in four series segments: the oppoint bench at ss_cold stopped on a singular matrix at the node between two segments of the extracted res_xhigh_po, and then on an overflow in its body model, while the schematic with the same segments solved. rdet is one straight piece of 230 um.
5. A full metal4 top plate on each MIM: Magic counted it as coupling to the bottom plate, 580 fF from cout to vss and 235 fF from det to vss. The top plates are now a metal4 frame along their edges, 107 fF and 101 fF.
6. res_high_po 1 um wide, which the kit does not draw (0.35, 0.69, 1.41, 2.85 and 5.73 um only). xrref is 0.69 by 54.865 um, the same resistance: the reference read 2.31976 uA at tt against 2.31975 uA before (operating point of the oppoint deck at tt).

Enable from the drawn precharge block
-------------------------------------
Row ``enable_settling``, 20 us. With the extracted block in every bench, enabling onto 200 nA read 60.7 us at tt and 35.5 us at fs_cold_hv (``signoff sim signoff/jura_probe.toml enable``, 8.03 and 8.05 us on the schematic). While the port is off, the copier's output, its tail and the N4 gate had no driver, and the extraction's junctions left cout at 3.97 V and g4 at 4.52 V at tt (2.21 and 3.22 V on the schematic). At the enable cout's charge lifted g2 to 1.6 V, the pad took 1.7 mA, x was pumped up, and N3 then held g4 at vss through the pre window. Started from the schematic's levels (an ``.ic`` on a copy of the deck), the extracted block settled in 8 us, so the drawing was not the cause.

1. cout held at vss while the port is off, alone: g4 stayed at vss through the pre window, and the pad current was 3.3% short at 40 us (tt, copy of the deck).
2. cout, g4 and the tail each held at vss by an NMOS on en_hb: 8.19 us at tt and 9.45 us at fs_cold_hv, but 21.76 us at ss_cold, where the copier was still slewing the line from vss late in the window and nin ended it 1.5 mV below its level (``enable`` bench at each corner).
3. Copies of that deck at ss_cold: without the tail's hold 27.67 us, without g4's 20.98 us, with cout's hold alone 32.07 us, and with no hold at all 8.33 us. So cout held at vss is what slows ss_cold, and the floating state that happened to suit ss_cold failed at tt.
4. cout parked on nin instead of vss, g4 and the tail still held at vss: 8.18 us at tt, 15.22 us at ss_cold, 9.20 us at fs_cold_hv, 8.93 us at ff_hot and 9.12 us at ss_hot_lv (copies of the decks). Kept. From nin, cout shares down onto g2 and the copier starts near the line level. The switch first added about 30 fF to nin (0.2475 pF of wiring in all, ``wiring`` bench of ``signoff/precharge.toml``), and 0.2247 pF once it moved beside the line switches (next section).

Handover kick on the drawn precharge block
------------------------------------------
Row ``settling``, 20 us, and ``settling_mismatch``. With both blocks drawn, the CI run of e2d85de read settling at 10.6 to 12.4 us over four corners (8.0 to 8.2 us on the schematic) and ``settling_mismatch`` up to 19.07 us, while the join error stayed under 0.24 mV. The line moved by 0.23 mV in the microsecond after the join (``join_step_mv``), which put the pad current 0.7% high at 200 nA and left it to settle on the line's time constant. The extraction gave 2.24 fF between the join control and nin, and the join rises by the whole supply at the handover: about 11 fC onto the 25 pF line. A copy of the tt deck with that one capacitor taken out read 8.13 us and a step of -0.14 mV.

1. nin's and g2's tracks laid lowest in their channel with vss above them: 1.99 fF (``signoff run signoff/precharge.toml --only pex``). Not kept.
2. The join gate's riser moved 2 um out from the nin spine, on metal1: 1.22 fF. Kept.
3. The switch that parks cout on nin moved from the row of small NMOS, where its nin track ran beside the join track, into the row of line switches: 0.86 fF. Kept. Settling then read 8.48 us at tt and 9.76 us at ss_cold (``settling`` bench), with steps of -0.001 and 0.17 mV.

CI time with the redrawn core
-----------------------------
With the low range's benches on the redrawn core, ``.ci/run`` took about 33 minutes on a clean clone (the two configurations one after the other, the model fault last with four of eight cores busy).

1. The model bench's pad grid at 0.1 V instead of 0.05 V: no gain (6.1 to 6.7 minutes a corner either way, since the larger steps fall back to gmin stepping more often), so the 0.05 V grid was kept.
2. Both configurations side by side in ``make signoff``: the core's configuration (about 4 minutes) no longer runs ahead of the port's.
3. The low range's rows listed first among our own rows, so their benches (gain100 about 4.5 minutes a corner, model100 about 2.5) start early instead of last.
4. The model bench runs two temperatures at a time, because its planted fault runs after every other bench with half the cores idle.

With these, CI took 35.9 minutes on a clean clone of db44d60: 28 minutes for the port's rows and 8 for its planted faults, of which the model fault's rerun of the model bench at four corners, two at a time, took 7.8. The cause of the slow DC points was then found: under the signoff's HSPICE compatibility ngspice solves every point of a ``dc`` sweep as a new operating point from its junction start (MODEINITJCT), which fails and falls back to gmin stepping (about 470 Newton iterations a point on the whole path), while without it a sweep starts cold only once and then takes about two iterations a point. So the cost of a bench under the signoff's settings is its count of DC points, and that of the model bench (our own decks, without the compatibility) its count of sweeps.

5. The model bench's transistor decks run one DC sweep a temperature, the pad inside and the input current outside (channel 0's reference is a piecewise-linear current of a stepped control voltage, exact at each step), instead of one sweep a current, and fit on three temperatures (-40, 70 and 125 C) and compare on two (27 and 100 C) instead of four and four, all five at once. The model bench took 1.9 minutes at ff_hot with the extraction (``signoff sim signoff/jura_probe.toml model --corner ff_hot``) against about 6 before, with model_agreement 0.032% and the stretch row 0.066% (0.034% and 0.068% before); model100 took 0.5 minutes after the extraction at ff_hot, model_agreement100 0.013%.
6. The gain and gain100 benches read the twelve (ten) currents at the pad window's two ends and its centre, and the 200 nA and 50 uA sweeps in steps of 0.25 V, instead of steps of 0.1 V and 0.05 V. The decks of 7e7058e, with every sweep written out, were run once at the four corners on the extracted core (``signoff sim`` of both benches with a ``wrdata`` after each sweep): in all 184 sweeps the gain rises monotonically with the pad voltage, so the window's ends hold every minimum and maximum, and the new grid gives the same gain_min, gain_max, gain_200n_min and gain_200n_max and gain100_min and gain100_max to the printed digits. The gain bench at ss_cold took 4.1 minutes with the extraction against 13.3 in CI, with the same figures.
7. The vddl bench's two cases, which shared one transient of the whole circuit twice over, are two benches: vddl_start (the power-up without vddl, which also runs over the 30 mismatch samples) and vddl (the dropout, at the corners only). At tt both read as before (en_h 6.95 uV, dropout 13.47 nA).
8. The voltage-sense channel's mode-change bench first ran its 50 us transient with a print step of 1 ns, which ngspice also takes as the largest time step, and cost 340 s a corner in CI. It now runs with a 20 ns step and isolated pulse sources that put a time point every 0.1 ns through the 60 ns after each frame's edges, where the gate's closing dumps its inner node into vsen in well under a nanosecond: 0.169 mA at tt, the same to three digits with points every 0.05 ns, against 0.142 mA at a 1 ns step and 0.119 mA at 2 ns (``signoff sim signoff/jura_probe.toml vsense_mode --corner tt --schematic``).
9. The strike's row is listed first among our own rows, since its ff_hot run (about 5 minutes) had started last.

With these and the voltage-sense channel's benches, CI took 29.9 minutes on a clean clone of fe16343 (before items 8 and 9) and 24.9 minutes on a clean clone of 3c70d3e (21.4 minutes for the port's rows and 3.4 for its planted faults). At five corners, with the precharge reference, CI took 29.0 minutes on a clean clone of 311883b (26.0 minutes for the port's rows and 2.9 for its planted faults).

False DC points in the comparison bench
---------------------------------------
The plain-cascode comparison (``make compare``) first ran at ngspice's default tolerances, where the extracted core gave DC points that passed every length and measure check but were wrong: at ss_cold and 50 uA one point lay 3.3% off its neighbours, and at ff_hot and 200 nA the whole sweep scattered by about 0.7%. Its figures are a few parts per million, so the deck now solves the 50 uA sweeps at a reltol of 1e-8 and the 200 nA sweeps at 1e-6, sweeps each current down and then up, and prints nothing for a mirror whose two sweeps disagree by more than 1e-7 of the current (2e-6 at 200 nA). The gain benches keep the default tolerances: their 184 sweeps on the full 0.1 V grid at the four corners (written out once, as in the CI time section) were each monotonic in the pad voltage, and their rows sit far from their limits.

Pad ESD path on plain diode cards
---------------------------------
Row ``pad_esd_leakage``, 8 nA on the block alone, and ``pad_leakage`` and ``esd_strike`` on the whole circuit. Magic has no ``_esd`` diode type, so the drawn primaries and secondaries extract as the plain pd2nw and pw2nd cards, and the schematic now uses those cards too.

1. The block signed off on Magic's own netlist, in which every diode keeps the card's default rs_int of 600 pohm: ``pad_esd_leakage`` read 62820 nA at tt, 28328 nA at ss_cold, 77160 nA at fs_cold_hv, 63549 nA at ff_hot and 31020 nA at ss_hot_lv (``signoff run signoff/pad_esd.toml`` with no ``extracted`` netlist). At ff_hot the DC sweep read 46154 nA and the 1 s ramp 63549 nA. The schematic on the same cards read 49922 nA and 63549 nA there (``signoff sim signoff/pad_esd.toml esd_leakage --corner ff_hot --schematic`` on a scratch copy without rs_int). The series resistance is below what double precision resolves next to the junction's conductance, so the operating point kept a KCL residual at the pad that is no real current.
2. Kept: ``layout/diode_netlist.py`` runs Magic on the block's GDS with the sign-off extraction settings and writes the block's own netlist with rs_int=0 on every diode, and ``make layout`` writes it to ``build/netlist/pad_esd.spice``. On that netlist the row reads 0.026 nA at tt, 0.015 nA at ss_cold, 0.028 nA at fs_cold_hv, 6.067 nA at ff_hot and 6.054 nA at ss_hot_lv, with the DC sweep and the ramp within 0.7 pA of each other at each corner (``signoff run signoff/pad_esd.toml``).
   On the whole circuit with the drawn block, ``pad_leakage`` reads 6.72 nA at ff_hot (``leakage`` bench), ``esd_strike`` 5.94 V at ff_hot and 6.11 V at tt (``strike`` bench), and every gain row holds at tt (``gain`` bench, gain 10.002 to 10.004), each one bench with ``--samples 0 -j 1``.

Balance junction on the plain card
----------------------------------
Rows ``input_loss`` and ``input_loss100``, 0.4 nA. The steering mux's balance junction on nin moved from the _esd card to the plain pd2nw card that Magic extracts, so that the mux can be drawn and compared. With the card's own series resistance (rs_int of 600 pohm) the input loss read 6.56 nA in the high range and 7.47 nA in the low range at ff_hot (gain and gain100 benches), where the _esd card had read at most 0.282 nA in the low range. The diode on its own (a deck of the junction alone at 5.5 V and 125 C) leaked 0.326 nA on both cards, so the false current comes from the solution of the whole circuit, where 600 pohm against the nodes' conductances is below double precision. With ``rs_int=0`` on the instance the loss read 0.020 nA (the gain bench's ff_hot deck) and 0.291 nA (``signoff sim signoff/jura_probe.toml gain100 --corner ff_hot``), and the low range's gain 99.60 to 100.18.

Drawn supply clamp
------------------
The block's own row ``supply_clamp_peak`` (``signoff run signoff/supply_clamp.toml``), 10 V with the strike's 1.33 A peak into vdd and the chip unpowered. The clamp NMOS is three islands of 16 fingers between a 20 um vss rail and a 20 um vdd rail, with the RC trigger and its inverters above.

1. The first drawing's trigger resistor met the metal2 trunks, which LVS found as a short, and its metal3 and metal4 vias lacked their enclosure (m3.4 and m4.3). Both were redrawn.
2. The strike bench read the struck current inside the strike network's subcircuit (``i(xstrike_pos.vsense)``), which the simulator does not save. A zero-volt source at the top level now carries it.
3. On the block alone at tt, the negative strike peaked at 5.69 V on the schematic and at 1.70 V on the extracted block, while the positive strike, which sets the row, peaked at 5.01 V on the extraction. LVS matches the two. The whole circuit's ``esd_strike`` read 6.16 V at tt on the drawn clamp against 6.04 V on its schematic.
   Cause: the kit's MOS card gives each instance one fixed body network (rbodymod=1, 50 ohm in each branch), whatever its finger count. The schematic held the clamp as three instances of 16 fingers, so the negative strike's drain junction current ran through three fingers' worth of body resistance, where the extraction, one instance a finger, has 48. A DC sweep of 1.3 A out of vdd at tt (scratch deck of the block alone) read -5.64 V on the three instances, -1.69 V on 48 instances of one finger, and -1.73 V on the three instances with their five body resistances set to 50/16 ohm by ``alter``.
   Fix: the schematic holds the clamp as 48 one-finger instances, as drawn. On the block alone at tt it reads 1.70 V for the negative strike and 4.96 V for the positive one (the bench ``clamp`` on the schematic, scratch deck), against 1.70 V and 5.01 V extracted.

Drawn voltage-sense block
-------------------------
The block's own row ``voltage_sense_error`` (``signoff run signoff/voltage_sense.toml``), 1 mV, and the whole circuit's ``vsense_mode_change``, 0.3 mA. The series resistor is res_high_po 0.69 um wide and 50.04 um long (24,093 ohm at tt against 24,092 ohm for the schematic's 1 um width), since the kit draws no 1 um res_high_po.

1. The block's first read-error deck did not save v(vdd), which its measure needs, so it gave no figure. It now saves it.
2. With the node between the resistor and the gate (mid) taken out at the resistor's far end, mid carried 19.6 fF of wiring, and the charge the gate dumps into vsen at a change of mode read 0.2078 mA at tt and 0.1827 mA at ff_hot (``vsense_mode`` bench). mid now leaves at the gate's end of the resistor on the innermost trunk, 11.4 fF. Kept.
