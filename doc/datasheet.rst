JURA-PROBE datasheet
====================

JURA-PROBE is an analog current test port for a battery power-management chip on SKY130. It copies one of four internal bias currents to an ESD-protected pad as a sinking current at a gain of 10, or of 100 in its low range, so that a production tester can force the pad voltage, read the current and trim the chip's references without probing internal nodes. A 4:1 steering mux picks the channel and parks the other three in diode-connected dummies. Each of its paths is a guarded pair of switches whose middle node, while the path is open, is held at a copy of nin, so a deselected channel cannot drain the input. A dynamically regulated cascode current mirror (DRCCM) makes the copy, and its regulation loop runs on a bias current mirrored from the input, so the two mirror drains sit at the same voltage at every input level. A series NMOS switch and a dual-diode ESD path lead to the pad. The tester reaches the port through a keyed serial test-entry controller, which needs a 16-bit key before it enables the pad.

Every analog block is hand-written SPICE on the kit's 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5), the controller is SystemVerilog on sky130_fd_sc_hd, and the DRCCM core, the precharge block and the pad path (pad switch, ESD path, voltage-sense block and supply clamp) are drawn by klayout.db scripts. The steering mux and the level shifters are not drawn yet.

Block diagram
-------------

::

                 vddl domain (1.8 V)                        vdd domain (3.0 V to 5.5 V)
  sclk, cs_n,  +------------+  en  ---> level_shifter --> en_h -----------------------------+
  sdi, rst_n ->| test_entry |  pre ---> level_shifter --> pre_h -------------+              |
               |  (keyed)   |  sel0..3 > level_shifter x4 --> sel_h, selb_h  |              |
               |            |  range -> level_shifter --> range_h -----------|--------------|------+
               |            |  vsense > level_shifter --> vsense_h, vsense_hb|              |      |
               +------------+                                  |             v              v      v
  iin0..3 (sourced) -------------------------------------> steering_mux -nin-> precharge -g2-> drccm_core -out-> pad_switch -inner-> pad_esd --> pad
                                                                                                                    ^         |
                                                                                                      switch_on     |         | 24 kohm
  vsen --------------------------------------------------------------------------------------------> voltage_sense --+---------+ (gate, interlock)
                                                                                                            supply_clamp between vdd and vss

Pins
----

The analog macro ``jura_probe`` (``circuit/jura_probe.spice``):

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - vdd
     - supply
     - analog supply, 3.0 V to 5.5 V
   * - vddl
     - supply
     - logic supply of the level shifters' inputs, 1.62 V to 1.98 V
   * - vss
     - ground
     - common ground
   * - iin0 to iin3
     - current in
     - the four bias currents, sourced into the pin, 200 nA to 50 uA
   * - en, pre, sel0 to sel3
     - in (vddl)
     - port enable, precharge window and one-hot channel select, from the controller
   * - range
     - in (vddl)
     - low range: high for a gain of 100 (50 nA to 5 uA in), low for a gain of 10
   * - vsense
     - in (vddl)
     - voltage mode: high connects vsen to the pad, with en low
   * - vsen
     - analog in
     - the internal voltage read in voltage mode, 0.2 V to vdd - 0.2 V, up to 50 kohm source resistance
   * - pad
     - analog
     - sinking test current, ten or a hundred times the selected input, or vsen in voltage mode

The controller ``test_entry`` (``logic/test_entry.sv``), on vddl:

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - function
   * - sclk
     - in
     - serial clock from the tester, up to 10 MHz; data are taken on its rising edge
   * - cs_n
     - in
     - frame select, active low; high clears the bit count and ends the pre window
   * - sdi
     - in
     - serial data, MSB first
   * - rst_n
     - in
     - asynchronous reset, active low, from the chip's power-on reset
   * - en, pre, sel[3:0], range, vsense
     - out
     - to the macro's en, pre, sel0 to sel3, range and vsense

Operation
---------

After reset the port is off and no channel is selected: en and pre are low, every input current is parked in its dummy, and the port draws no static current from vdd. The en shifter also holds the pad switch off while vddl is absent.

Each channel reaches nin through two switches in series and its dummy through two more. While the port is on, the middle node of every open pair is held at the copier's copy of nin by a weak guard switch, so the inner switch has almost no voltage across it and a quiet neighbour (an input at 0 A) cannot drain nin. A small p+ junction to vdd on nin returns what the n+ junctions of the selected path take, so the input loss stays within a few tens of picoamperes at every corner. With the port off the guard line is released.

The tester sends a 24-bit frame while cs_n is low, MSB first: the 16-bit key ``0xB62D`` and then the command byte ``{en, 0, 0, 0, vsense, range, ch[1:0]}``. The 24th rising edge of sclk commits the frame. With the right key the controller loads en, range and the one-hot select of ch, holds vsense low and raises pre. Clocks after the 24th bit are ignored until cs_n rises, so the tester can keep its clock running through the pre window. pre falls when cs_n rises.

A frame with the right key and both en and vsense set is a voltage frame. It drives vsense high and en low, so the pad switch stays open, and pre does not rise. The controller still loads range and the select of ch from the frame, because nothing reaches the pad while en is low. vsense stays high until reset or until a complete frame other than a voltage frame comes in, with the right key or not.

With any other key the controller turns the port off, clears vsense, deselects every channel and returns range to 0, and pre stays low.

For example, the frame ``0xB62D82`` enables the port on channel 2, ``0xB62D86`` the same channel in the low range, ``0xB62D01`` selects channel 1 into the mirror with the pad switch open, and ``0xB62D8A`` is a voltage frame on channel 2.

A channel change or an enable is a two-step sequence. While pre is high the gate line of the mirror is split: N1 alone settles to the new current on nin, and a matched PMOS voltage copier drives the large N2 gate line (about 24 pF) to the same voltage. When pre falls, the copier's output switch opens first and the line is joined after it, so only the copier's offset is left for the 200 nA diode to settle. An always-biased boost pair refills the N4 gate while x sits below the line. If the pad is pulled below the window (to 0 V, say), a pad hold senses out and holds the line as in the pre window for a further 9 to 14 us after out returns, set by a capacitor that falls from a clamp through a resistor.

While the port is off the copier's output is parked on nin, and its tail and the N4 gate are held at vss, beside g2's own hold. Left floating, these nodes rest wherever the junctions take them, and from there an enable could pump x up and leave the N4 gate empty through the pre window. From these levels the copier starts near the line and the boost refills the N4 gate within the window.

The copier, the boost pair and the pad hold run on a reference of their own inside the precharge block, a beta multiplier on res_high_po. Its current does not follow vdd, so the copier is as fast at 3.0 V as at 5.5 V. It rises with temperature and falls with the resistor's sheet, about 2.4 uA a unit at tt, and the copier's tail is eight units. A start-up injector lifts the reference at every enable and carries nothing once it runs (its sense branch draws about 15 nA), and the whole reference is off while en and pre are both low, so the reset state still draws no static current. The reference is running within about 1 us of the enable (row ``reference_startup``).

At tt, 5.0 V and 50 uA the port draws 63.8 uA from vdd and vddl with six blocks drawn (row ``supply_current``, at most 120 uA, CI run of 601a8fc). The precharge block's branches, from the device currents of an operating point at tt with the port on (``mismatch`` deck with the port's currents printed, 5 uA input, on the block's schematic before it was drawn):

.. list-table::
   :header-rows: 1

   * - branch
     - current
   * - reference, two branches
     - 4.81 uA
   * - copier tail (eight units, of which the PMOS cascodes' bias takes 4.87 uA)
     - 19.12 uA
   * - NMOS cascode bias (two units)
     - 4.9 uA
   * - boost pair's tail
     - 2.39 uA
   * - pad hold sense
     - 0.41 uA
   * - start-up sense
     - 0.015 uA

That is about 32 uA. The rest is the core's bias branches, N5 and its PMOS mirror into N3, which carry 0.3 of the input each by their count of instances (15 uA each at 50 uA), and the level shifters.

The mirror is built from one instance, an NMOS of W 7.6 um, L 14 um with two fingers, repeated: N1 is ten of them, N2 a hundred, and N5 and N3 three each. The ratio is a count of identical instances because the PDK's models shift a device at a corner by its instance width, so a ratio of unequal instances moves by percents at the corners. In the low range (range high) the gates of nine of N1's ten instances (N1b) are pulled to vss, and N1a, the centre instance of N1's unit, carries the input alone, so the gain is 100. N1b's drains stay on nin and only its gate is switched, because a drain switch wide enough for 50 uA would leak from nin at 125 C. N5 and N3 then carry the same currents as in the gain-10 path at ten times the input, and x still sits at N1a's gate voltage, so the regulation loop, the pad switch and the ESD path are shared by both ranges. The low range covers 50 nA to 5 uA at the input, which is 5 uA to 500 uA at the pad.

Voltage mode
~~~~~~~~~~~~

In voltage mode the tester reads one internal voltage, vsen, on the same pad as a voltmeter forcing 0 A. vsen reaches the pad's inner node through a res_high_po of about 24 kohm and a transmission gate of 5 V devices (``circuit/voltage_sense.spice``). The resistor limits what a tester that still forces the pad can push into vsen (under 0.3 mA at 5.5 V), and the secondary ESD diodes on the inner node protect the gate in a strike. A voltage frame (en and vsense both set in the command byte) turns the current path off as en = 0 does, so the pad switch and the join are open and g2 is held low, and pre stays low.

The gate and the pad switch are interlocked in the vdd domain, after the shifters. The shifters rise in about 2 ns and fall in 10 to 20 ns, so gating by the shifter outputs alone would close the gate before the pad switch opens. The pad switch's gate (switch_on) is the NOR of en_hb, vsense_h and the gate's own enable, and the gate's enable is the NOR of vsense_hb and switch_on, so each side turns on only once the other's gate has fallen.

The read error is the source resistance (up to 50 kohm) and the 24 kohm path into the meter's resistance, plus the leakage at the pad through them. With a 1 Gohm meter it stays under 1 mV (row ``vsense_error``).

Pad path and ESD
~~~~~~~~~~~~~~~~

The pad switch is one NMOS of ten 20 um fingers at L 0.5 um, and drops at most 74 mV at 500 uA (ss_cold, row ``pad_switch_drop`` on the drawn switch alone, CI run of 601a8fc). Between inner and the pad sits the ESD path: a primary diode pair at the pad, a 210 ohm res_high_po, and a secondary pair at inner, where the switch and the voltage-sense gate connect. Each primary diode is four fingers of 0.8 by 12.5 um, 106 um of edge for the 1.33 A peak of a 2 kV human-body strike, and each secondary is 0.8 by 8.2 um. The supply clamp between vdd and vss is an RC-triggered NMOS of 2400 um, which a strike turns on and a supply ramp of 20 us or slower does not.

.. list-table::
   :header-rows: 1

   * - figure
     - value
     - run
   * - port-off pad leakage, ff_hot, pad 0 V to vdd
     - 6.72 nA (at most 20)
     - ``pad_leakage``, CI run of 601a8fc
   * - the ESD path alone, ff_hot
     - 6.07 nA (at most 8)
     - ``pad_esd_leakage``, CI run of 601a8fc
   * - peak on any pin pair in a 2 kV strike
     - 6.34 V (at most 10)
     - ``esd_strike``, five corners, CI run of 601a8fc
   * - vdd with the strike into vdd, the clamp alone
     - 5.47 V (at most 10)
     - ``supply_clamp_peak``, five corners, CI run of 601a8fc

The strike figures are estimates, because the kit's diode, resistor and MOS cards are not rated for a strike and hold no series resistance of the diodes' wells. The diodes are the kit's plain pd2nw and pw2nd cards, which Magic extracts from the drawing, with ``rs_int=0`` on every instance. The card's own 600 pohm of series resistance is below what double precision resolves next to the junction, and on it the operating point left tens of microamperes of false current at the pad, so the drawn ESD path is simulated on the project's own extracted netlist (``layout/diode_netlist.py``, written by ``make layout``).

DRCCM against a plain cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The port uses a DRCCM rather than a plain cascode mirror for its compliance, not for its gain. The testbench ``bench/cascode_compare.sp`` places the core (gain of 10, g2 joined to nin and reg to g4) beside a self-biased cascode built of the same N1, N2 and N4 devices. Its bias diode (W 40 um, L 1 um, a tenth of N4) is stacked on N1, so it carries the input current at N4's density and holds x at nin. Each mirror has its own ideal input current, and both outputs are swept from 1.7 V to 2.8 V. Flatness is the spread of the output current over that sweep, in percent of its value at 2.3 V, and gain error is ``|Iout/(10 Iin) - 1|`` at 2.3 V, in percent. The figures below come from ``make compare``, which runs ``signoff sim signoff/drccm_core.toml cascode_compare --corner ss_cold -j 1`` and the same with ``--corner ff_hot``, with the core extracted and the plain cascode as a schematic. The other corners were not run.

.. list-table::
   :header-rows: 1

   * - figure
     - DRCCM, ss_cold
     - plain cascode, ss_cold
     - DRCCM, ff_hot
     - plain cascode, ff_hot
   * - input voltage at 50 uA
     - 1.27 V
     - 2.65 V
     - 1.20 V
     - 2.36 V
   * - flatness at 200 nA
     - 0.0011%
     - 0.0036%
     - 0.0022%
     - 0.0070%
   * - flatness at 50 uA
     - 0.000042%
     - 0.0015%
     - 0.000047%
     - 0.0029%
   * - gain error at 200 nA
     - 0.0019%
     - 0.00024%
     - 0.13%
     - 0.059%
   * - gain error at 50 uA
     - 0.028%
     - 0.00031%
     - 0.0093%
     - 0.00059%

The plain cascode needs two gate voltages at its input, 2.65 V at ss_cold and 50 uA, which leaves 0.35 V of the 3.0 V supply for the channel's source and the steering switches, while the DRCCM's input sits at one gate voltage (1.27 V). At its output the DRCCM's loop holds x at nin, so its current moves 37 to 61 times less than the plain cascode's over the pad window at 50 uA, and about three times less at 200 nA. The plain cascode has the smaller systematic gain error, because its stacked diode matches N4 with no loop offset, but the DRCCM's 0.028% at most is far inside the gain rows.

Note that the DRCCM's flatness at 50 uA is near what the solver can resolve. At its default tolerance the extracted core took DC points up to 3.3% off their neighbours, so the testbench solves the 50 uA sweeps to a relative tolerance of 1e-8, sweeps every current down and then up, and prints nothing for a mirror whose two sweeps disagree by more than 1e-7 of its current (2e-6 at 200 nA).

Electrical characteristics
--------------------------

Every row of the specification and every own row of the project at each of the five corners, from ``signoff run`` on ``signoff/jura_probe.toml`` and on the six drawn blocks' own configurations as ``.ci/run`` ran them on a clean clone of commit 601a8fc (SIGNOFF PASS for all seven; table written by ``doc/datasheet_table.py`` from those runs' values). The value given is the worst at that corner; a mismatch row gives its statistic over 30 samples at tt. "transistors, drawn blocks extracted" means the whole circuit on transistors with the drawn DRCCM core extracted with its wiring resistance, the other five drawn blocks extracted with their wiring capacitance, and the steering mux and the level shifters as schematics with estimated wire loads. "drawn core alone", "drawn pad switch alone" and the like are the rows of each block's own configuration. "model" rows compare the Verilog-A model with the same transistor path. The corners are:

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - vdd
     - temperature
     - vddl
     - resistors and capacitors
   * - tt
     - tt
     - 5.0 V
     - 27 C
     - 1.8 V
     - typical
   * - ss_cold
     - ss
     - 3.0 V
     - -40 C
     - 1.62 V
     - high
   * - fs_cold_hv
     - fs (slow NMOS, fast PMOS)
     - 5.5 V
     - -40 C
     - 1.62 V
     - high
   * - ff_hot
     - ff
     - 5.5 V
     - 125 C
     - 1.98 V
     - low
   * - ss_hot_lv
     - ss
     - 3.0 V
     - 125 C
     - 1.62 V
     - high

.. include:: rows.rst

Curves
------

.. figure:: gain_vs_current.png

   Gain against input current at pad 2.3 V, each corner at its own temperature: the transistor path (points) and the fitted model (lines), from the model bench of the run above. The shaded band is the limit from 1 uA to 50 uA.

.. figure:: gain100_vs_current.png

   The same in the low range (gain 100), from the ``model100`` bench of the run above. The limit is 98 to 102 from 50 nA to 5 uA.

.. figure:: gain_vs_pad.png

   Gain against pad voltage at ss_cold and ff_hot, from the same runs. Inside the window (shaded) the gain moves by under 0.001%. The loss below about 1.6 V at 50 and 70 uA is the headroom of the output stack.

.. figure:: settling.png

   Pad current after a channel switch from 50 uA to 200 nA at 20 us, pre window of 8 us included, at the five corners (``settling`` bench of the run above).

.. figure:: mismatch.png

   Gain at 5 uA over 300 mismatch samples at tt (``make mismatch300``, seed 7), with both blocks drawn (``signoff sim signoff/jura_probe.toml mismatch --corner tt --samples 300 --seed 7`` on commit e2d85de).

.. figure:: drccm_core_layout.png

   The drawn DRCCM core, 174.95 by 126.44 um (``make layout-png``). Three rows of 39 two-finger islands, with N1a at the centre and N1b, N5 and N3 round it on one centroid, N2 in every other place and dummies at both ends and along the top and bottom. The gates run in poly from island to island along a row. N4, the N1b gate switches and P1 and P2 sit above the array.

.. figure:: precharge_layout.png

   The drawn precharge block, 212.59 by 296.80 um (``make layout-png``). The input pair's eight columns in common centroid fill the top left, with the load mirror's four columns to their right. Below them are the line switches beside the tail and the cascodes, then the reference and bias NMOS, and the rows of small PMOS and NMOS under the two MIMs. The reference's resistor with its two dummies lies along the bottom, and the timer resistor runs up the left side beside the metal2 trunks, where the ports are labelled.

.. figure:: pad_switch_layout.png

   The drawn pad switch, 30.31 by 13.44 um (``make layout-png``). Ten fingers of 20 um, the drain strips rising to the inner collector in metal2 on the left and the source strips running to the out collector in metal1 on the right, in a p+ guard ring on vss.

.. figure:: pad_esd_layout.png

   The drawn ESD path, 26.21 by 38.78 um (``make layout-png``). The upper primary diode's four p+ fingers sit in the n-well at the top and the lower diode's four n+ fingers at the bottom, both on the pad bar across the middle, which ends in the 210 ohm res_high_po. The secondary pair stands at the right beside inner.

.. figure:: voltage_sense_layout.png

   The drawn voltage-sense block, 76.09 by 47.05 um (``make layout-png``). The transmission gate and the interlock's two NOR gates sit in rows above the 24 kohm res_high_po, with mid taken out at the gate's end of the resistor.

.. figure:: supply_clamp_layout.png

   The drawn supply clamp, 189.55 by 102.37 um (``make layout-png``). Three islands of 16 fingers of the clamp NMOS between the 20 um vss rail (bottom) and vdd rail, with the inverters, the trigger MIM and the trigger's res_xhigh_po above the vdd rail.

Tester procedure
----------------

1. Power. Bring vdd up first, then vddl, with rst_n held low until vddl is up. The port stays off while vddl is absent or rst_n is low. A supply ramp of 20 us or slower does not trigger the supply clamp.
2. Pad. Force the pad inside the window, 1.8 V to 2.8 V, before the port is enabled. The tester's source may sit anywhere from 0 V to vdd while the port is off.
3. Frame. Drive cs_n low, then clock the 24 bits into sdi MSB first on the rising edges of sclk (change sdi and cs_n on the falling edges, up to 10 MHz). The key is ``0xB62D``, and the command byte is ``0x80 + ch`` to enable channel ch at a gain of 10, or ``0x84 + ch`` for the low range (gain 100, 50 nA to 5 uA).
4. Pre window. Keep cs_n low for at least 8 us after the 24th rising edge, or 30 us in the low range; the clock may keep running. Then raise cs_n.
5. Read. Wait at least 20 us after the 24th rising edge before reading the pad current, or 100 us in the low range. Every settling row of the gain-10 path (channel switch, enable, pad recovery) is held to 20 us from its edge, and the low range's channel switch (``settling100``) to 100 us.
6. Leakage. Do not subtract a port-off reading. With the port off the pad leaks up to 20 nA at 125 C through the open pad switch and the ESD diodes. With the port on, the pad and inner sit in the window, and the ESD path's junctions still leak a few nanoamperes at 125 C, which the pad reading carries at full size, so a tenth of it counts at the input at a gain of 10. The rest of what the port loses at low currents is taken from the input, between the pin and N1, where no pad reading can see it. The ``input_loss`` row reads both sides together (0.4 nA at most at 125 C), and it is already inside every gain row.
7. Next channel. Send the next frame and repeat from step 4. A wrong key turns the port off and returns it to the gain of 10.
8. Range ratio. The low range's gain spreads by about 1% from part to part, because N1a is a single instance. Where a low-range read needs better, read one channel that carries about 200 nA in both ranges, take the ratio of the two pad currents, and divide every low-range read by ten times that ratio instead of by 100. The gain-10 read is taken as 10 exactly. N1a's offset then cancels, except for the change of its gm/Id between 200 nA and the current read, and the scatter of a 50 nA read falls to the ``gain100_calibrated`` row. Of the overlap currents (200 nA to 5 uA) 200 nA gives the least scatter.
9. Voltage read. Set the tester to force 0 A (or read with a meter of 1 Gohm or more) before sending a voltage frame, command byte ``0x88 + ch`` (en and vsense set, the channel bits unused). No pre window is needed, and cs_n can rise after the 24th bit. Read the pad after the source resistance of vsen and the pad's capacitance have settled, and send a current frame (or a wrong key) to leave voltage mode. A tester that still forces the pad in voltage mode pushes up to 0.3 mA into vsen (row ``vsense_misuse``), which vsen's source must tolerate.
10. Pad out of the window. If the pad has left the window (a contact test at 0 V, say), return it to the window and send the frame again before reading, then wait as in step 5. The port recovers without the second frame too (row ``pad_recovery``), and the re-commit is held to the same 20 us (row ``pad_recovery_recommit``).

Model
-----

``model/jura_probe.va`` (OpenVAF) gives the sinking pad current of the whole path against the input current, the pad voltage, the temperature and the range, for use where a transistor run is too long:

.. math::

   I_{pad} = \frac{10\,(1 + e_0 + e_1 (T - T_{nom}) + e_i I_{in})\,(1 + g\,(V_{pad} - 2.3\,\mathrm{V}))\,(I_{in} - I_{loss})}{1 + \exp\left((v_k + r_k I_{in} - V_{pad}) / v_h\right)}, \qquad I_{loss} = i_l \left(\frac{T}{T_l}\right)^3 \exp\left(\frac{q E_a}{k}\left(\frac{1}{T_l} - \frac{1}{T}\right)\right)

with T_nom 300.15 K and T_l 398.15 K. The first factor is the gain error e0(T) with its current dependence, the second the pad slope, the denominator the headroom loss, which grows with the input current and falls with the pad voltage, and I_loss the input loss ahead of N1 with the law of a junction. The input loss is taken before the gain, because it leaves nin and the selected path, not the pad. The model bench runs channel 0 with the other three channels quiet, where the loss would be largest. The model bench (``python3 -m model.bench``, run by signoff at each corner) sweeps the whole transistor path from 100 nA to 70 uA, pad 1.3 V to 2.8 V and -40 C to 125 C at the corner's process and supply, fits the parameters on one part of that grid (-40, 70 and 125 C; 100 nA, 200 nA, 500 nA, 2 uA, 10 uA, 30 uA and 70 uA; pad 1.3 V to 1.8 V, 2.3 V and 2.8 V) and compares the model with the transistors on every other point of the pad window (27 and 100 C; 300 nA, 1, 5, 20 and 50 uA; the other pad voltages). Each temperature is one DC run, the pad swept inside and the input current stepped outside, so that each point starts from the last solution. Each corner's parameters are in its run folder (``params.txt``).

The model has a range pin, like the port, and above ``vrange`` (0.9 V) it switches to a second set of the same parameters (names ending in ``_low``), with a gain of 100 in place of 10. The pin draws no current, so one instance follows a range switch from the controller. The low range has its own bench (``model100``, ``python3 -m model.bench --range 1``) on a smaller grid, because its gain is flat to about 0.01% over the pad window. It fits on -40, 70 and 125 C, 50 nA, 100 nA, 300 nA, 1 uA and 5 uA and the same pad voltages as the gain-10 fit, and compares on every other point of the pad window (27 and 100 C, 70 nA, 200 nA and 2 uA, the pad in steps of 0.1 V), from 50 nA to 5 uA.

Limits of use
-------------

The rows hold for vdd 3.0 V to 5.5 V, vddl 1.62 V to 1.98 V, -40 C to 125 C, input currents of 200 nA to 50 uA (50 nA to 5 uA in the low range) and the pad between 1.8 V and 2.8 V. Between 50 nA and 70 uA the gain is given by the model alone (the stretch row). Below 1.8 V on the pad the copy holds to about 1.5 V at 70 uA and lower at smaller currents, but no row covers it. The pad must not go above vdd or below vss by more than a diode drop in operation. The port is a DC measurement path: its settling is specified at 20 us (100 us in the low range), and it is not meant to carry a signal.

Open rows
---------

Every locked row and every own row is met at the five corners (CI run of 601a8fc). The stretch row (gain within 0.5% from 50 nA to 70 uA, from the model) is met at every corner, at most 0.23% at ss_hot_lv. At 50 nA the low range does better than the stretch row asks of the gain-10 path: its gain reads at least 99.59 (ff_hot), and the pad current is 5 uA rather than 500 nA, so a tester's error counts a tenth as much.

The steering mux and the level shifters are not drawn yet and stand in ``signoff/pending``. Their schematics carry estimated wire loads, as do the wires between blocks until the top is drawn.

The bench that drives the whole circuit by key frames through the synthesised controller on the kit's transistor-level cells takes about 15 minutes a corner, so it runs outside CI (``make frames``) and stands in ``signoff/pending``. It has not been run since the precharge reference, nor at ss_hot_lv. In CI the controller is held by its testbench and reset test on the RTL and the gate netlist, and the locked function rows by the bench that drives the port's control pins.
