Trim units in the drawn attenuator cost bandwidth
=================================================

1. Failure
----------

The gain trim steps the gain by 0.5 dB a code over codes 0 to 15, in current
ratios after the law, while the bandwidth rows hold at every code. The trim
built in the OTA's output path meets its steps at every corner, but with the
attenuator drawn and extracted the whole circuit's bandwidth at maximum gain
and ss_hot falls from 239.9 MHz to 138.0 MHz at code 8 and 127.9 MHz at code
15 in the best layout tried, against 150 MHz, and the attenuator's own
-3 dB point at ss_hot from 759 MHz to 183.9 MHz, against its 400 MHz row. The trim units have not
landed.

2. Design
---------

The fine section (TRIM1 and TRIM0) is in the OTA's output copies. Each copy
is 13 fingers of 0.92 um, and the units are one and two more fingers that
steer their current either into d1 or d2 or into a dump diode, so that the
tail splits the same way at every code. A finger adds 7.7% of copy current
but 5.9% of gain (0.5 dB), because the conductance of the mirrors takes a
share of each step.

The coarse section (TRIM3 and TRIM2, decoded to a thermometer) is in the
NMOS output mirrors. The diode is 12 fingers, the output a base of 21 with
groups of 6, 7 and 10 that are added in turn, so that code 8 has a mirror
gain of 34/12. Each group is switched at its gate by a pass device to the
diode and a hold device to vss, so that no switch sits in a drain. Groups
of 5, 6 and 8 first gave 1.82, 1.72 and 1.78 dB a step, because the output
conductance of the fingers already on takes a growing share of the current
from the 1 kOhm load. A first try with the switches in the drains gave
steps of 0.29 down to -0.29 dB, because the PMOS switches into p1 had too
little gate drive and the drop across them moved every finger's VDS.

On the schematic the trim search gives every step within 0.39 to 0.64 dB and
monotonic at all five corners, with code 8 at -10.36 dB at tt against the
nominal -10.35 dB.

3. Attempts
-----------

The figures are the attenuator block testbench (atten_bandwidth) and the
whole-circuit ac bench at ss_hot, both on the extracted attenuator.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
1. output mirror fingers 0.5 um by 0.2 um,      block 116.5 MHz (schematic 341 MHz);
   every trim island in one row of the          whole circuit 98.1 MHz at code 8 and
   layout, 147 um long                          87.0 MHz at code 15; d1 carries 58.7 fF
                                                of wiring
2. output mirror fingers 0.3 um, the least      block 113.6 MHz (schematic 408 MHz)
   width that takes a contact
3. each side's mirror, groups and switches      block 160.6 MHz; whole circuit 125.5 MHz
   together under its copies, 142 um long       at code 8 and 114.7 MHz at code 15; d1
                                                carries 40.0 fF of wiring
4. 3 with the coarse gate switches moved into   block 183.9 MHz; whole circuit 138.0 MHz
   the transresistor row on the lower channel,  at code 8 and 127.9 MHz at code 15; d1,
   111 um long                                  d2, p1 and out carry 38.2, 36.6, 24.8 and
                                                22.7 fF of wiring, against 6.9, 6.5,
                                                11.4 and 6.0 fF in the landed layout
=============================================== ==========================================

A second design was then simulated on the schematic. The coarse section
moved into the output copies: a base of 20 fingers of 0.34 um and groups of
7, 9 and 12 that steer their current into d1 or d2 or into the dump diode,
so every finger conducts at every code and no group's gate is switched. The
fine section moved into the output mirrors: 4 diode fingers and 15 output
fingers of 0.5 um, with units of one and two more fingers switched at the
gate. Units of another width (0.63 and 1.17 um beside 2 um fingers) had
given fine steps from 0.38 dB at ss_cold to 0.54 dB at ff_hot, and fingers
of one width gave the same steps at every corner. With code 8 at -10.35 dB
at tt, every step lies within 0.39 to 0.64 dB at all five corners, but the
schematic alone already reaches only 199.3 MHz (code 8) and 187.9 MHz (code
15) on the ac bench at ss_hot, against 239.9 MHz before, and 359.8 MHz on
the attenuator block bench, against its 400 MHz row, because the copies now
load ina and inb with 16.3 um of gate a side in place of 12 um and d1 and d2
with 23 drains. It was not drawn.

4. Result
---------

The trim stays unbuilt in the circuit. The 56 mirror fingers of a side at
0.58 um pitch, with their switches, make each side's output nets 30 to
50 um long in the one row that the layout has for NMOS devices, and the
trim controls run the length of the cell beside them. The fingers' own gates
also put about three times the landed gate area on d1 and d2, so even the
schematic reaches only 408 MHz on the block bench at ss_hot. A layout that keeps
d1, d2, p1 and out within a few um, for example the switches in a row of
their own with only the mirror fingers beside the copies, or a trim section
outside the attenuator's output path, is needed before the trim can land.
The decoder, its testbench, its flow run and the trim search stand on their
own.
