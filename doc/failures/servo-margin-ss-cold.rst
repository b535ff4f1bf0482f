Pre-VGA gp servo had 50 deg of margin at ss_cold
================================================

1. Failure
----------

In the first full sign-off run the loop of the servo that sets the PMOS
copy gate (loop ``shp`` of the stab bench) had 50 deg of phase margin at
ss_cold, against a design target of 60 deg. Its loop gain there is about
50 dB, 5 dB more than at tt.

2. Cause
--------

The compensation capacitor on vshp (cap_cmim, 20 um square) set the dominant
pole for the tt loop gain. At ss_cold the higher gain moved the crossover
closer to the pole of the replica node.

3. Fix
------

The capacitor is now 28 um square. ``signoff sim`` of the stab bench then
gave at least 64 deg over every loop at all five corners, and the wake
bench at tt was unchanged.
