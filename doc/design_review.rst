Design review
=============

Rows 1 to 8 come from concrete cases worked through the plan's equations before any transistor was drawn. Rows 9 to 15 come from simulations of the first transistors, and rows S1 to S5 from a second review of the plan. Each fault that could be shown is a row below, with the fix taken and the test that now covers it. Figures come from the full run named in the README (``signoff run signoff/jura_probe.toml`` over the locked corners, and ``signoff run signoff/drccm_core.toml`` for the core) unless the row names another run. A row that is still missed stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 22 22 24

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Result
   * - 1
     - At ff_hot, a switch from a 50 uA channel to a 200 nA channel settles on the whole gate line (13 to 15 pF of gate at capmod 2, gm/Id about 14 /V), so 0.5% takes 25 to 27 us.
     - high
     - Split gate line. N1 stays on nin, N2 and N5 move to g2, and the precharge block copies nin onto g2 during the pre window.
     - ``settling`` row at every corner. ``oppoint`` bench at 200 nA with the rows ``nin_cap_200n``, ``g2_cap_200n`` and ``line_tau_200n``.
     - Settling 8.0 to 8.7 us after the handover fix of row 9. nin alone 2.0 to 2.1 pF, g2 alone 21.8 to 23.8 pF, the joined line's tau 4.8 to 8.4 us, worst at ff_hot. Met.
   * - 2
     - Enabling the port onto a 200 nA channel after a long off time, nin has drooped and climbs on 200 nA alone (35 to 60 us).
     - high
     - The selected channel flows into N1 whatever en holds, en drives the pad switch only, and every enable goes through the pre window.
     - Project rows ``enable_settling`` (enable onto 200 nA) and ``pad_recovery`` (pad back from 0 V at 200 nA) at every corner.
     - Met after the fixes of row 10: see there.
   * - 3
     - Gain sigma at 5 uA near 0.42% with the first unit size, so about one seed in twelve reads above 0.5%.
     - medium
     - Unit of W 76 um and L 14 um (1064 um2), drawn as ten two-finger instances of W 7.6 um.
     - ``gain_mismatch`` row (30 samples), ``make mismatch300`` (300 samples, seed 7), and the ``n1_gm_over_id_5u`` row.
     - 0.291% over CI's 30 samples and 0.315% over 300 samples on the redrawn, extracted core (``make mismatch300``, seed 7). Met.
   * - 4
     - At ss_cold a W/L 10 series mux pair drops 0.16 to 0.2 V, and a break-before-make switch lets a 50 uA source ramp its 0.3 pF pin at about 170 V/us.
     - medium
     - One W/L 30 switch on each path with the same drop on the park path, and skewed shifter outputs (fast rise, slow fall) so each pair is make-before-break.
     - The ``function`` bench prints each selected pin's voltage and the drop at 50 uA. The ``mux_switch`` bench gives the rows ``mux_pin_step`` and ``mux_drop``.
     - Drop 16.9 mV at ss_cold. The largest pin excursion is 362 mV at ss_cold, a 20 ns dip while both channels share nin during the overlap, with no pin left floating. Met.
   * - 5
     - With vddl absent both shifter pull-downs are off and the cross-coupled latch keeps any state, so the port can come up on.
     - medium
     - A vddl-absent detector in every shifter resets the latch, with a stack of long PMOS devices that draws about 0.26 uA while vddl is present.
     - ``vddl`` bench with the rows ``en_h_without_vddl`` (every corner), ``en_h_without_vddl_mismatch`` (30 samples at tt) and ``vddl_dropout``. The ``shifter`` bench repeats both cases on one shifter and holds its static current to the ``shifter_idle`` row.
     - en_h stays under 42 uV at every corner and in all 30 samples. After vddl drops with the port on at 50 uA, Ipad falls to 13.0 nA or less (worst at ss_cold). One shifter draws at most 259 nA (fs_cold_hv). Met.
   * - 6
     - No run takes a key frame through to the pad, so a slip in the controller's channel order or en sense passes every row.
     - medium
     - The controller clears its bit counter asynchronously on cs_n. A bench drives the whole circuit by key frames through the synthesised controller on the kit's transistor-level cells.
     - ``make frames`` (``bench/function_frames.sp``: four channel frames and a wrong-key frame, at the four corners), outside CI because it takes about 15 minutes a corner. In CI: ``logic_bench`` (self-checking testbench on the RTL and the gate netlist, a short frame with the clock stopped, a wrong key) with the planted fault ``key_compared_on_15_bits``, and the ``flow`` rows (sdi and cs_n constrained against sclk).
     - The key-frame bench reads at most 0.062% (fs_cold_hv) over the four corners, with at most 13.0 nA on the pad after the wrong key (see the README). It stands in ``signoff/pending`` as a part that CI does not run, with three attempts in the design failures. Open in CI.
   * - 7
     - The shifters' worst corner is -40 C at 5.5 V with the slow NMOS and the fast PMOS, which the first corner set did not hold.
     - low
     - The fourth corner is fs_cold_hv.
     - Every row runs at fs_cold_hv. The ``shifter`` bench prints the flip delay into the pad switch gate.
     - Rise 1.6 ns and fall 10.1 ns at fs_cold_hv (``signoff sim signoff/jura_probe.toml shifter --corner fs_cold_hv``). Met.
   * - 8
     - The start-up time depended on when vddl came up, which the first row did not state.
     - low
     - The locked row states both ramps and a 100 us limit.
     - ``startup`` row at every corner.
     - 33.8 to 38.9 us, worst at fs_cold_hv. Met.

   * - 9
     - The copier kicks the joined line when its tail turns off at the end of pre: 22.6 mV at tt, settling 44 to 66 us.
     - high
     - The copier stays biased while en_h or pre_h is high and drives g2 through a series output switch that opens before the join closes. Its input pair is in weak inversion and both pair drains and both load drains are cascoded, so its offset does not follow the line level.
     - ``settling`` row at every corner, with the join error and the line's step printed. Project row ``settling_mismatch`` (30 samples at tt).
     - 8.0 to 8.7 us at the four corners. Join error 0.06 mV at tt and 0.40 mV at ff_hot (the design aimed at 0.2 mV). Over 30 samples 8.0 to 19.7 us. Met.
   * - 10
     - Enabling onto 200 nA and pad recovery leave the N4 gate to P2's 50 nA.
     - high
     - An always-biased boost pair in the precharge block pours the copier's bias current into g4 while x is below the line level. A pad hold (phold) senses out below the window and holds the line as in the pre window until some microseconds after out returns.
     - Project rows ``enable_settling``, ``pad_recovery`` and ``pad_recovery_recommit`` at every corner.
     - See the README's table for the figures of the run named there. Three attempts at pad recovery are in the design failures. Met.
   * - 11
     - Pad leakage 118 nA at ff_hot with 5.5 V on the pad.
     - high
     - g2 held low while en_h is low, so the pad switch is stacked on an off N2; primary diodes of two 1 x 25 um fingers each way.
     - ``pad_leakage`` row; the leakage bench prints the switch's and the diodes' shares. The ``esd_strike`` row checks the smaller diodes.
     - 8.1 nA at ff_hot: 5.6 nA through the switch and 2.5 nA through the diodes. Met.
   * - 12
     - The copier is a feedback amplifier with no stability figure.
     - medium
     - A Tian-probe bench of the copier as a follower into the g2 line.
     - Project rows ``copier_pm_200n``, ``copier_pm_50u`` and ``copier_pm_idle`` (output switch open) at every corner.
     - At least 71 deg, 82 deg and 61 deg, worst at fs_cold_hv, fs_cold_hv and ff_hot. Met.
   * - 13
     - CI's 30 mismatch samples read low against 300 with another seed.
     - medium
     - The unit area is kept and judged by a 300-sample run outside CI.
     - ``make mismatch300`` (300 samples at tt, seed 7), written down in the README.
     - 0.315% over 300 samples against CI's 0.291% over 30, on the redrawn, extracted core (``make mismatch300``). Met.
   * - 14
     - One wildcard pending row hid every met spec row, so a regression could not fail CI.
     - medium
     - One pending row per unmet item.
     - ``signoff/pending`` as CI prints it.
     - Only the model, controller and flow rows and the parts not built yet are listed. Done.
   * - 15
     - Capacitance-only extraction cannot move the DC gain, so a drawn source-return resistance would pass unseen.
     - medium
     - The core is drawn with equal source straps and extracted with its wiring resistance; every bench of the models configuration simulates that netlist.
     - ``core_gain`` row in ``signoff/drccm_core.toml``, with the layout fault ``n2_strap_on_ring``; every locked row on the extracted core.
     - Core gain error at most 0.053% (ff_hot) on the core redrawn as identical instances, 2581 fF of wiring. The strap fault reads 1.80 to 2.55% and is caught. Met.
   * - S1
     - (second review, case 1) The gain rows on a capacitance-only extraction cannot see a source-return resistance.
     - medium
     - As row 15.
     - As row 15.
     - Fixed: as row 15.
   * - S2
     - (second review, case 2) Enabling onto a 200 nA channel from a disabled port at ss_cold leaves g4 to P2's 50 nA for about 24 us.
     - high
     - The boost pair of row 10.
     - ``enable_settling`` row (port off to on at 200 nA with the pre window) at every corner.
     - Worst 15.1 us at ss_cold. Fixed.
   * - S3
     - (second review, case 3) No bench strikes the pad, and the clamp may not carry 1.3 A.
     - high
     - A strike bench: 100 pF through 1.5 kohm, +2 kV and -2 kV, to vss and to vdd, chip unpowered.
     - Project row ``esd_strike`` (peak of vdd and of the inner node, 10 V) at every corner. The kit's cards are not rated for a strike, so the figure is an estimate.
     - 6.1 V at ss_cold, 5.9 V or more at every corner. Fixed, as an estimate.

   * - S4
     - (second review, case 4) A model fitted at each corner's single temperature has no defined behaviour at other temperatures, and with constant terms it cannot show a loss of headroom at 70 uA and a low pad.
     - medium
     - The model has a gain error linear in temperature, a headroom term that grows with the input current and falls with the pad voltage, and a leakage term with a junction's temperature law. The model bench fits it from transistor runs at three temperatures (-40, 70 and 125 C), up to 70 uA and down to a pad of 1.3 V, and compares it at other temperatures (27 and 100 C), currents and pad voltages.
     - ``model_agreement`` row at every corner; ``model_stretch`` printed; planted fault ``sense_source_on_out``.
     - The transistor path holds its gain at 70 uA and 1.8 V at every corner; the copy starts to fall below about 1.6 V at 70 uA (see the datasheet's curves). Fixed.
   * - S5
     - (second review, case 5) Clocks after the 24th bit with cs_n still low could wrap the bit counter and turn the port off during the pre window.
     - medium
     - The bit count stops at 24 and every clock after it is ignored until cs_n rises.
     - ``logic_bench``: 48 and more clocks after the 24th bit with cs_n low, on the RTL and the gate netlist.
     - No failure. Fixed.
   * - 16
     - (later work) In the low range a drain switch on N1b, W 40 um L 2 um with its gate at 0 V, leaks 0.58 nA at ff_hot with 0.56 V across it, 1.2% of 50 nA, around N1a.
     - high
     - N1b's gate is switched, not its drain. An NMOS of W 1 um, L 2 um joins it to nin for the gain of 10, and a second one pulls it to vss for the gain of 100. The first choice, W 0.42 um L 4 um, was too slow to follow nin at a channel switch (see the design failures).
     - Project rows ``gain100_min``, ``gain100_max`` and ``input_loss100`` at every corner on the extracted core (``gain100`` bench), and the core's own low-range loss at 50 nA (``core`` bench, figure ``loss100_50n_na``), which holds what N1b's off channels, the gate switches and the junctions on nin take.
     - The low range reads 99.55 to 99.997 over the four corners with quiet and busy neighbours, lowest at ff_hot and 50 nA, and its input loss is 0.204 nA at ff_hot (0.027 to 0.036 nA elsewhere). The core alone loses 0.115 nA at ff_hot in the low range, mostly the junctions of N1b's drains on nin. Fixed.
   * - 17
     - Leakage at nin is not divided by the gain: at ff_hot and 50 nA the landed circuit lost 1.1 to 2.2 nA between the pin and N1, and under 0.1 nA at the pad, so the stretch row's miss was input loss, not pad leakage.
     - high
     - Guarded steering (row 21), single strips on the nodes of the selected path, and a pd2nw junction to vdd on nin sized from the simulated junction currents. The datasheet's procedure no longer subtracts a port-off reading.
     - Project rows ``input_loss`` (gain bench) and ``input_loss100`` (gain100 bench, the low range) at every corner; the gain bench at ss 125 C, ff 125 C 3.0 V and ff -40 C; ``model_stretch``.
     - See row 21. On the redrawn core the input loss is at most 0.077 nA (tt) at a gain of 10 and 0.204 nA (ff_hot) in the low range, where the junctions on x no longer offset those on nin, because they count a hundredth at the input. The stretch row reads 0.031 to 0.068% over the four corners, worst at ff_hot, where it read 1.98% before the guarded steering. Fixed.
   * - 18
     - The gain bench took 7 to 11 minutes a corner for 550 operating points on the extracted core, and CI 23.3 minutes, with the later work's rows still to come.
     - medium
     - Twelve currents from 1 uA to 50 uA, about 1.43 times apart, at the same pad steps, plus 200 nA, each with busy and quiet neighbours.
     - CI's time on a clean clone, written in the README.
     - The gain bench took about 4.3 minutes a corner and CI 22.9 minutes before the core was redrawn. With the redrawn core (121 devices) and the low range's benches CI took 35.9 minutes on a clean clone (``.ci/run`` on commit db44d60). With the model bench one sweep a temperature, the gain benches at the window's ends and centre and the vddl bench split (see the design failures), and with the voltage-sense channel's benches added, it took 24.9 minutes (``.ci/run`` on commit 3c70d3e). Fixed.
   * - 19
     - (later work) The shifters rise in about 2 ns and fall in 10 to 20 ns, so a voltage frame would close the voltage-sense gate before the pad switch opens, and the reverse on the way back.
     - low
     - An interlock after the shifters: the gate's enable is vsense_h, en_h reaches the pad switch gated by vsense_hb, and the tester reads at 0 A before a voltage frame.
     - A mode-change bench printing the current into vsen through both changes.
     - The mode-change bench (``vsense_mode``) reads a peak of 0.13 to 0.24 mA into vsen over the four corners (limit 0.3 mA), from the gate's inner node discharging into vsen as it closes, and the largest voltage at which both gates are on together is 0.024 V at tt. The key-frame bench's voltage frame reads 0.26 mV of error at tt. Fixed.
   * - 20
     - (later work) A one-finger N1a cannot share drain strips inside a ten-finger unit, so it would differ from the N2 fingers.
     - low
     - Every mirror device is the same two-finger instance (W 7.6 um, L 14 um), and every unit is one column of ten of them on shared drain strips. N1a is the fifth pair of N1's unit, at the array's centre column, half a pair pitch below the centre, since ten pairs have no middle pair.
     - The core's LVS, ``core_gain`` and ``core_gain100`` in ``signoff/drccm_core.toml``, and the gain100 rows on the extracted core.
     - LVS matches 121 devices and 10 ports. ``core_gain`` reads 0.017 to 0.053% and ``core_gain100`` 0.065 to 0.269% over the four corners, and the strap fault moves the gain by 1.80 to 2.55% and is caught. Fixed.
   * - 21
     - A quiet neighbour drains nin at 125 C: at ff_hot with the other channels at 0 A the landed circuit read -1.02% at 200 nA and -4.16% at 50 nA, against -0.48% and -2.05% with them at 50 uA. A deselected L 0.5 um switch has a quiet pin near 0 V on one side and 0.6 V of nin on the other, and the selected channel's park switch leaks into its idle dummy.
     - high
     - Each path of every channel is two W 12 um switches in series, and the middle node of each open path is held at the copier's copy of nin by a weak guard switch, on only while en_h is high. The switches are no wider than the 50 mV drop row needs (43.5 mV at ss_cold). A pd2nw junction of 4.2 um perimeter on nin cancels the rest.
     - The gain bench with the other channels at 50 uA and at 0 A: project rows ``gain_quiet_min``, ``gain_quiet_max``, ``gain_quiet_200n_min``, ``gain_quiet_200n_max`` and ``input_loss``, at every corner. ``mux_pin_step`` and ``mux_drop`` kept.
     - Input loss 0.044, 0.021, 0.025 and 0.016 nA at tt, ss_cold, fs_cold_hv and ff_hot, the same with busy and quiet neighbours. The gain with quiet neighbours reads 10.001 to 10.006 from 1 to 50 uA and 10.002 to 10.005 at 200 nA. Pin step 328 mV and drop 43.5 mV at ss_cold. The crossings are in the README. Fixed.
   * - 22
     - The core alone against a plain cascode mirror of the same N1, N2 and N4 units, ideal input, output 1.7 to 2.7 V: the plain cascode needs 2.64 V at its input at ss_cold and 50 uA against 1.26 V, and is 40 to 60 times less flat at 50 uA, yet its systematic gain error is smaller (0.0003% against 0.006 to 0.02%). The DRCCM's advantage on these units is compliance, not gain error.
     - low
     - None to the design. The datasheet shows the comparison from our own testbench, because it is the product's reason to exist.
     - ``make compare``: ``bench/cascode_compare.sp`` through ``signoff sim signoff/drccm_core.toml cascode_compare`` at ss_cold and ff_hot, on the extracted core. The bench sits in the core's configuration with no row, so CI does not run it.
     - The plain cascode needs 2.65 V at its input at ss_cold and 50 uA against the DRCCM's 1.27 V (2.36 V against 1.20 V at ff_hot). Over out 1.7 to 2.8 V at 50 uA its current moves by 0.0015 to 0.0029%, 37 to 61 times the DRCCM's, and about three times at 200 nA. Its gain error at 50 uA is 0.0003 to 0.0006% against the DRCCM's 0.009 to 0.028%. At the default solver tolerance the extracted core took DC points up to 3.3% off their neighbours, so the bench solves tighter and sweeps each current both ways. Done.
   * - 23
     - The README had the results table but no block diagram.
     - low
     - The README opens with what the IP is, its block diagram and its table.
     - Read the README.
     - Fixed.
   * - 24
     - Over 100 mismatch samples at tt with a seed other than CI's, the settling case took 8.0 to 21.5 us, with a join-error sigma of 0.54 mV where 0.3 mV was planned. CI's 30 samples read 19.65 us.
     - medium
     - The copier's input pair at 2.8 times its area (W 340 L 10) in a well on vdd rather than on the tail, so its gate capacitance no longer couples nin to the tail, its NMOS cascodes at four times their area, and 12.5 pF of compensation. Every other attempt is in the design failures.
     - ``settling_mismatch`` in CI (30 samples at tt), and ``make settling_mismatch100`` (100 samples at tt, seed 11).
     - CI's 30 samples read 8.0 to 13.6 us (join-error sigma 0.307 mV). The 100-sample run read 8.0 to 16.5 us with a sigma of 0.374 mV on the core before its redraw, over the 0.35 mV aimed at, and 8.0 to 16.5 us with 0.317 mV on the redrawn, extracted core (``make settling_mismatch100`` on the circuit of commit 502c8bf), so the sigma is now met. Every sample settles within 20 us with 3.5 us to spare. At ss and ff, 125 C and 3.0 V (crossings) the larger copier is not settled when pre falls, and settling or enabling takes 20.0 to 23.9 us there (see the README). Fixed for the locked corners and the sigma, open for the hot low-supply crossings.
   * - 25
     - On a fresh clone ``make`` printed "there is no file build/gds/drccm_core.gds" for every bench and exited 0.
     - medium
     - The tt target draws the core first and fails when signoff fails or a bench prints no figure.
     - A fresh clone, ``make``.
     - On a fresh clone with an empty HOME, ``make`` drew the core and printed one figure line for each of the 17 benches, exit 0, in 16.1 minutes. Fixed.
   * - 26
     - (later work) A ratio of unequal instances moves at the corners: N2 as ten instances of W 76 um, nf 20 against an N1a of W 7.6 um, nf 2 read a gain of 103.75 at fs_cold_hv and 50 nA, while tt read 100.02, because the kit's combined models shift a device by its instance width.
     - high
     - The gain is set by a count of identical instances: N1a one, N1b nine, N2 a hundred, N5 and N3 three each, all W 7.6 um, L 14 um, nf 2. The extraction splits every finger into a device of W 3.8 um, so the extracted ratio is also a count of equal devices.
     - Project rows ``gain100_min`` and ``gain100_max`` at the four corners on the extracted core, ``gain100_mismatch`` and ``gain100_calibrated`` (30 samples at tt), and the core's LVS.
     - The low range's gain reads 99.55 to 99.997 at the four corners with the extracted core, against the trial's 103.75 at fs_cold_hv. Over 30 samples at tt its sigma over mean is 1.15% at 500 nA, and the 50 nA read after the range ratio at 200 nA has a sigma of 0.60% (limit 0.7%), in the CI run of 3c70d3e. Fixed.
   * - 27
     - Settling fails inside the specification's range: at ss, 125 C and 3.0 V the locked settling case read 25.8 us and all 30 mismatch samples 22.0 to 29.8 us (join error -1.9 to -3.9 mV), and enabling at ff, 125 C and 3.0 V read 22.9 us. The copier's bias, (vdd - V_SG) over res_xhigh_po, is least at 3.0 V.
     - high
     - A fifth locked corner, ss_hot_lv, in both configurations, and the copier's bias from a beta multiplier on res_high_po that does not follow vdd (rows 32 and 33). The steering switches widen from W 12 to W 20 um, since ``mux_drop`` read 66.9 mV there.
     - Every row at ss_hot_lv in CI. The crossing ff_hot_lv by ``make crossings``.
     - At ss_hot_lv in the CI run of 311883b: settling 8.01 us (join error -0.10 mV), enable 11.7 us, pad recovery 10.7 us, ``mux_drop`` 39.8 mV, and every locked row met. At the crossing ff_hot_lv (``make crossings``) enable reads 8.02 us and settling 7.49 us. Fixed.
   * - 28
     - Sixteen decks tied the unread channels' reference pins to ground, which turns those sources fully on (about 0.14 mA at ss_cold with the pin at 5.3 V, 0.64 mA at tt).
     - medium
     - Every unread channel has its own current source in every deck, busy (50 uA, as in use, or where it is the worst case) or quiet (0 A, where a deselected switch sees the most voltage), with the choice written in the deck.
     - Every deck. No reference pin is tied to ground.
     - No figure moved by more than its printed digits at tt. At ss_hot_lv on the resistor bias, settling read 33.99 us with busy neighbours, 34.00 us with quiet ones and 33.99 us with the pins grounded. Fixed.
   * - 29
     - The core redrawn as 121 identical instances is 55,596 um2 for 12,874 um2 of gate, and its g2 line carries 1.24 pF of wiring, so ``line_tau_200n`` misses.
     - medium
     - The core is redrawn as three rows of 39 two-finger islands in common centroid, N1a at the centre, with its gate nets in poly along the rows and g2 on thin metal2 trunks at the two edges and a metal3 bus (``layout/drccm_core.py``).
     - The core's area and own row ``core_g2_wiring`` (at most 0.5 pF) in ``signoff run signoff/drccm_core.toml``, and ``line_tau_200n``.
     - 22,121 um2, with 0.312 pF of wiring on g2 (0.213 pF to vss and 0.086 pF to x). ``line_tau_200n`` reads 8.85 us at ff_hot and 8.95 us at ss_hot_lv with both blocks drawn (CI run of f9fad00). Fixed.
   * - 30
     - The pending crossing rows carried figures read before the core's redraw.
     - low
     - The crossings are run again on this circuit, and each pending crossing row gives the figure of this tree.
     - ``make crossings``, which writes ``doc/crossings.rst``.
     - ``make crossings`` on commit e0fa795 ran 65 runs in 17.7 minutes with no failure and no missed row, so no crossing row is left in ``signoff/pending``. Fixed.
   * - 31
     - The mode change was read with the pad at 2.3 V only. With the pad at 2.8 V and vsen at 0.2 V the peak into vsen read 0.28 mA at fs_cold_hv.
     - low
     - The ``vsense_mode`` bench runs the mode change with the pad at 1.8 V and at 2.8 V and prints the worst.
     - ``vsense_mode_change`` at five corners.
     - 0.10 to 0.253 mA over the five corners, worst at fs_cold_hv with the pad at 2.8 V (CI run of 311883b). Met.
   * - 32
     - On a constant bias the pad hold, C (vdd - V_trip) / (0.1 I_b), would double at 5.5 V (about 20 us at fs_cold_hv) and break ``pad_recovery`` and ``pad_recovery_recommit``.
     - high
     - det is charged to a clamp of three NMOS diodes rather than to vdd, and falls through 1.5 Mohm of res_xhigh_po into 4 pF to the trip of a current-loaded NMOS. Clamp and trip both follow the NMOS threshold, so the hold is about RC ln(3), independent of vdd and of the reference. A timer extended by a copy of the boost pair met the rows but formed a latch that left DC solutions unconverged (the design failures).
     - ``pad_recovery`` and ``pad_recovery_recommit`` at five corners, and the hold printed by the ``padstep`` bench (``hold_us``).
     - The hold reads 8.1 us at ff_hot to 12.5 us at fs_cold_hv, ``pad_recovery`` 6.4 to 12.7 us and ``pad_recovery_recommit`` 9.0 to 12.8 us at the five corners (CI run of 311883b). Fixed.
   * - 33
     - The join-error budget did not close (a 1 mV systematic budget plus twice the random sigma gives about 21 us), and a DC offset row on the drawn copier would read the same as the schematic.
     - high
     - Own row ``copier_join_error``, the systematic join error within 0.7 mV at every corner, printed by the settling bench. The drawn precharge block has its own transient row, ``precharge_join_error``: nin stepped from 50 uA to 200 nA through ten N1 instances as an 8 us pre window opens, g2 loaded by the 103 N2 and N5 gates (``bench/join.sp``).
     - ``copier_join_error`` and ``precharge_join_error`` at five corners, and ``settling_mismatch`` (30 samples at tt).
     - ``precharge_join_error`` reads 0.04 to 0.26 mV on the drawn block and ``copier_join_error`` -0.17 to 0.24 mV in the whole circuit (CI run of f9fad00). Fixed.
   * - 34
     - The ESD diode cards (``_esd``) cannot pass LVS, because Magic extracts the plain pd2nw and pw2nd diodes, 1.54 times off in area.
     - high
     - pad_esd and the steering mux's balance junction move to the plain pd2nw and pw2nd cards that Magic extracts, with ``rs_int=0`` on every instance, because the card's 600 pohm of series resistance left false currents of tens of microamperes at the pad and nanoamperes on nin (the design failures). The primaries are four 0.8 by 12.5 um fingers a side and the secondaries 0.8 by 8.2 um, checked at ff_hot for leakage and strike. The drawn ESD path is signed off on the project's own extraction (``layout/diode_netlist.py``, Magic's netlist with ``rs_int=0`` on each diode).
     - LVS of pad_esd in ``signoff run signoff/pad_esd.toml`` with its row ``pad_esd_leakage``, and ``pad_leakage``, ``esd_strike``, ``input_loss`` and ``input_loss100`` on the whole circuit. The mux's LVS comes with its drawing.
     - pad_esd passes LVS, and ``pad_esd_leakage`` reads 6.07 nA at ff_hot against 8. On the whole circuit with the pad path drawn, ``pad_leakage`` reads 6.72 nA at ff_hot (7.89 nA before), ``esd_strike`` 5.94 to 6.34 V, ``input_loss`` at most 0.141 nA and ``input_loss100`` at most 0.294 nA (CI run of 601a8fc). Fixed for pad_esd. The mux's balance junction is on the plain card and waits for the mux's drawing.
   * - 35
     - The row proposed for the drawn mux cannot bias the selected path, since no channel can be selected with its pin at 0 V.
     - high
     - Belongs to the mux's drawing: channel 0 selected at 50 nA from the bench's source, neighbours quiet and busy, nin loaded by a stand-in for N1. Not done yet.
     - That row on the drawn mux.
     - Open.
   * - 36
     - The benches' input sources gave 16 to 23% more than stated at the ss corners (232 nA for 200 nA at ss_cold, 246 nA at ss_hot_lv), which flattered every row read at a stated current.
     - high
     - The source's cascodes sit in wells tied to their own sources, so the output cascode's drain-to-well current returns through the mirror's branch instead of reaching the pin. Every bench prints the pin current it ran at.
     - The pin-current print in every deck, and the settling rows at ss_cold and ss_hot_lv read again.
     - Every bench prints its pin current, within 0.44% of the stated current in every run (worst 50.22 nA for 50 nA at ss_hot_lv). On the resistor bias the corrected sources moved ``settling`` at ss_hot_lv from 25.83 to 33.99 us and ``line_tau_200n`` from 7.58 to 9.23 us there, and ss_cold's rows moved by less than 0.3 us. Fixed.

   * - 37
     - (drawn precharge block) While the port is off, the copier's output, its tail and the N4 gate had no driver. The extraction's junctions left cout at 3.97 V and g4 at 4.52 V at tt, and enabling onto 200 nA took 60.7 us at tt and 35.5 us at fs_cold_hv (``enable`` bench).
     - high
     - cout is parked on nin and the tail and g4 are held at vss by NMOS on en_hb while the port is off. Held at vss, cout left ss_cold at 21.8 us, because the copier was still slewing the line late in the window (the design failures).
     - ``enable_settling`` at five corners on the drawn block.
     - ``enable_settling`` reads 8.10 to 14.18 us, worst at ss_cold (CI run of f9fad00). Fixed.
   * - 38
     - (drawn precharge block) The join control's wiring gave 2.24 fF to nin, and its 5 V rise at the handover kicked the line by 0.23 mV, 0.7% of 200 nA. Settling read 10.6 to 12.4 us and ``settling_mismatch`` 19.07 us against 20 (CI run of e2d85de).
     - high
     - The join gate's riser keeps 2 um away from the nin spine, and the switch that parks cout on nin sits among the line switches, so that no nin track runs beside the join's: 0.86 fF.
     - ``settling`` at five corners and ``settling_mismatch``.
     - ``settling`` reads 8.38 to 9.76 us at the five corners and ``settling_mismatch`` at most 15.33 us over 30 samples (CI run of f9fad00). Fixed.
   * - 39
     - (drawn pad path) The whole circuit's port-off pad leakage and the sense isolation were read at ff_hot only, where the specification states them, so a drawn junction whose leakage did not follow temperature would not show.
     - low
     - Own row ``pad_leakage_corners`` reads the port-off leakage at the other four corners with the same 20 nA bound, and ``vsense_isolation`` is read at all five corners.
     - ``pad_leakage_corners`` at tt, ss_cold, fs_cold_hv and ss_hot_lv, and ``vsense_isolation`` at five corners.
     - ``pad_leakage_corners`` reads at most 6.10 nA and ``vsense_isolation`` at most 0.139 nA (CI run of 601a8fc). Fixed.
   * - 40
     - (drawn supply clamp) On the block alone at tt the negative strike peaked at 5.69 V on the schematic and at 1.70 V on the extracted block, while LVS matches the two.
     - low
     - The kit's MOS card gives each instance one fixed body network (rbodymod=1, 50 ohm a branch), whatever its finger count, so the schematic's three 16-finger clamp instances sent the negative strike's junction current through three fingers' body resistance where the drawing has 48. The schematic now holds the clamp as 48 one-finger instances, as drawn and as extracted. The row ``supply_clamp_peak`` takes the larger of the two strikes.
     - ``supply_clamp_peak`` at five corners on the drawn block, ``esd_strike`` on the whole circuit, and the block's schematic against its extraction at tt.
     - The schematic reads 1.70 V for the negative strike at tt (5.69 V before) and 4.96 V for the positive, against 1.70 V and 5.01 V extracted (the ``clamp`` bench's deck at tt on each netlist, scratch runs). ``supply_clamp_peak`` reads at most 5.47 V and ``esd_strike`` at most 6.34 V (CI run of 601a8fc), both against 10 V. Fixed.

Rows 9 to 15 are the review of the first transistors; rows S1 to S5 are cases 1 to 5 of the second review of the plan. Rows 16 to 26 come from runs on the signed-off circuit and from the review of the later work (the low range and the voltage-sense channel). Rows 27 to 31 come from runs on the circuit with both modes built, rows 32 to 36 from the review of the plan for every operating point and the drawn blocks, rows 37 and 38 from runs on the drawn precharge block, and rows 39 and 40 from the drawing of the pad path and the supply clamp.
