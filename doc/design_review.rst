Design review
=============

The plan was reviewed before any transistor was drawn, by working concrete cases through it by hand. Each fault that could be shown is a row below, with the fix taken and the test that now covers it. Figures come from ``signoff run signoff/jura_probe.toml`` over the four corners unless the row names another run. A row that is still missed stands in ``signoff/pending`` with its figure.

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
     - Settling still missed, 44.1 to 66.2 us (worst at ff_hot), because the copier kicks the line at the join. At ff_hot (125 C) nin alone is 2.98 pF, g2 alone 21.0 pF, gm of N1 2.85 uS and the joined line's tau 8.3 us. Open.
   * - 2
     - Enabling the port onto a 200 nA channel after a long off time, nin has drooped and climbs on 200 nA alone (35 to 60 us).
     - high
     - The selected channel flows into N1 whatever en holds, en drives the pad switch only, and every enable goes through the pre window.
     - Project rows ``enable_settling`` (enable onto 200 nA) and ``pad_recovery`` (pad back from 0 V at 200 nA) at every corner.
     - Missed. Enable 44.2 to 66.2 us and pad recovery 28.4 to 49.8 us, both worst at ff_hot, because only P2's Iin/4 recharges the N4 gate. Open.
   * - 3
     - Gain sigma at 5 uA near 0.42% with the first unit size, so about one seed in twelve reads above 0.5%.
     - medium
     - Unit of W 76 um and L 14 um (1064 um2).
     - ``gain_mismatch`` row (30 samples), ``make mismatch300`` (300 samples, seed 7), and the ``n1_gm_over_id_5u`` row.
     - 0.323% over CI's 30 samples and 0.341% over 300 samples (``signoff sim signoff/jura_probe.toml mismatch --corner tt --samples 300 --seed 7``). gm/Id of N1 at 5 uA is 12.1 /V at tt and 15.1 /V at fs_cold_hv. Met.
   * - 4
     - At ss_cold a W/L 10 series mux pair drops 0.16 to 0.2 V, and a break-before-make switch lets a 50 uA source ramp its 0.3 pF pin at about 170 V/us.
     - medium
     - One W/L 30 switch on each path with the same drop on the park path, and skewed shifter outputs (fast rise, slow fall) so each pair is make-before-break.
     - The ``function`` bench prints each selected pin's voltage and the drop at 50 uA. The ``mux_switch`` bench gives the rows ``mux_pin_step`` and ``mux_drop``.
     - Drop 16.9 mV at ss_cold. The largest pin excursion is 355 mV at ss_cold, a 20 ns dip while both channels share nin during the overlap, with no pin left floating. Met.
   * - 5
     - With vddl absent both shifter pull-downs are off and the cross-coupled latch keeps any state, so the port can come up on.
     - medium
     - A vddl-absent detector in every shifter resets the latch, with a stack of long PMOS devices that draws about 0.26 uA while vddl is present.
     - ``vddl`` bench with the rows ``en_h_without_vddl`` (every corner), ``en_h_without_vddl_mismatch`` (30 samples at tt) and ``vddl_dropout``. The ``shifter`` bench repeats both cases on one shifter and holds its static current to the ``shifter_idle`` row.
     - en_h stays under 22 uV at every corner and in all 30 samples. After vddl drops with the port on at 50 uA, Ipad falls to 15.5 nA at ff_hot. One shifter draws at most 259 nA (fs_cold_hv). Met.
   * - 6
     - No run takes a key frame through to the pad, so a slip in the controller's channel order or en sense passes every row.
     - medium
     - The controller clears its bit counter asynchronously on cs_n, and the function bench is to run on the synthesised controller.
     - Not built yet. The controller and its benches are listed in ``signoff/pending``.
     - Open.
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
     - 38.1 to 46.4 us, worst at fs_cold_hv. Met.

The review of the first transistors (its findings 9 to 15) is not in this table yet. Its failing rows (settling, enable, pad recovery and pad leakage) are listed in ``signoff/pending`` with their figures.
