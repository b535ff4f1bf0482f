Pre-VGA balance servo could not reach its control gate
======================================================

1. Failure
----------

In the first pre-VGA the balance servo drove the gate of the PMOS current
source of the level-shift follower from a PMOS-input amplifier. At tt the
copies carried 95 uA in the NMOS and 30 uA in the PMOS, the replica node sat
at 0.15 V against 0.28 V for VR, and na was pulled to 0.16 V.

2. Cause
--------

The output of the PMOS-input amplifier cannot rise above its tail, about
0.7 V, while the PMOS source needed its gate near 0.67 V and above to cut its
current back. The servo sat at its limit.

3. Fix
------

The follower source is now a fixed 40 uA from the ib mirror, and the servo
steals part of it through an NMOS whose gate (vsh) it drives from its NMOS
mirror load, which the amplifier output can swing freely. At tt the replica
node now sits within 7 mV of VR and the copies differ by 3.4 uA.

This single-gate servo was later replaced by two battery servos, because one
gate for both copy devices failed at ss_cold and ff_hot (see the note on the
shared copy gate). The NMOS steal device of this fix survives as the battery
sink of each new servo.
