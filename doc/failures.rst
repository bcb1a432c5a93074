Design failures
===============

Diode card residuals
--------------------
The kit's plain pd2nw and pw2nd diode cards carry about 1e-9 ohm of internal series resistance. With 250 um2 or more in one instance, the operating point left a KCL error of about 0.12 mA at the pad, and the mismatch bench read a gain of -2.3. The fix was the kit's _esd diode cards, which have no internal series node and a 1.1 ohm resistor outside it (``signoff sim signoff/jura_probe.toml mismatch --corner tt`` then read 10.001).

Clamp wider than the model bins
-------------------------------
A single 2400 um clamp NMOS found no model, because the 5 V NMOS cards stop at 1010 um. The clamp is three 800 um devices.

Settling at 200 nA
------------------
The settling row reads 44.1 to 66.2 us against 20 us, worst at ff_hot (``signoff run signoff/jura_probe.toml``). The copier brings g2 to within a few mV of nin during the pre window, but its tail collapses when pre falls and kicks the joined line (by 22.6 mV at tt in the run behind finding 9 of the design review of the first transistors). The 200 nA diode then settles the whole line, whose time constant is 6.8 us at tt and 8.3 us at ff_hot (``oppoint`` bench). The fix is to keep the copier biased through the handover, drive g2 through an output switch that opens before the join closes, and match the copier loads in drain voltage. This is the first recorded attempt, and the row stays in ``signoff/pending``.

Enable and pad recovery at 200 nA
---------------------------------
Enabling onto a 200 nA channel takes 44.2 to 66.2 us, and recovery after the pad has been held at 0 V takes 28.4 to 49.8 us, both worst at ff_hot. In both cases node x overshoots, N3 empties the N4 gate, and only P2's Iin/4 of 50 nA refills it. The fix is a boost current into reg while pre_h is high. This is the first recorded attempt for both rows.

Pad leakage at ff_hot
---------------------
With the port off and 5.5 V on the pad, leakage reads 118.5 nA against 20 nA at ff_hot. Finding 11 of the design review of the first transistors traced about 83 nA to the L 0.5 um pad switch (drain-induced barrier lowering) and about 35 nA to the primary diodes. The leakage bench does not split the shares yet. The fix is to hold g2 low while en_h is low, so the switch is stacked on an off N2, and to size the primary diodes no larger than a strike needs. This is the first recorded attempt.
