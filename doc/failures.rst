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
The settling bench still reads 56.6 us at tt against 20 us (``signoff sim signoff/jura_probe.toml settling --corner tt``). The copier brings g2 to within a few mV of nin during the window, but nin itself sits about 20 mV below its final level when pre falls, and the joined 23 pF line then settles on the 200 nA diode. This is the first recorded attempt.
