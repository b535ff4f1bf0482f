VR follower margin at 60 uA of sinks
====================================

1. Failure
----------

The VR sinks were cut from 80 to 60 uA to pay for the bandgap reference. The
follower's PMOS then carried 40 uA in place of 60 uA, and the margin of the
follower's local loop, opened at the gate of its PMOS in a copy of the block,
fell from 76 to 84 deg to 60 to 75 deg (59.8 deg at ss_cold). The loop loses
a further few degrees with the load on vr in the whole circuit.

2. Cause
--------

The vr pole of the local loop scales with the gm of the follower PMOS, which
fell with its current, while the crossover stayed near 0.45 to 0.55 GHz.

3. Attempts
-----------

The follower figures are from the copy of the block testbench with the loop
opened at the PMOS gate, and the VR loop figures from the whole-circuit
stability testbench at VCTRL 0 and VDD, where the landed circuit gives 85.5
and 86.6 deg at ss_cold and 69.3 and 71.1 deg at ff_hot.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
1. split capacitor xcfold 9 um square in place  follower 72 to 88 deg, but the VR loop at
   of 7 um                                      ff_hot 62.9 and 65.5 deg
2. xcfold 8 um square                           follower 65.5 deg at ss_cold and 68.0 deg
                                                at ff_cold
3. follower PMOS 12 um and 10 um wide           follower 57.1 and 55.4 deg at ss_cold,
                                                61.2 and 59.6 deg at ff_cold
4. xcfold 7 um, follower NMOS at 15 uA          follower 68 to 82 deg; VR loop at ff_hot
   (xmfb 6 um), which leaves 45 uA in the PMOS  65.6 and 67.9 deg, at ss_cold 83.4 and
                                                84.7 deg
5. 4 with the Miller capacitor of the VR        kept; VR loop 69.3 and 71.3 deg at ff_hot,
   amplifier 13 um square in place of 12 um     87.0 and 88.0 deg at ss_cold; follower 68
                                                to 82 deg; t_vr_ns at most 32.9 ns
=============================================== ==========================================

4. Fix
------

The follower NMOS carries 15 uA, so that the PMOS keeps 45 uA of the 60 uA
of sinks, and the VR amplifier's Miller capacitor is 13 um square, which
lowers the VR loop crossover by about 13% and returns its margin to that of
the landed circuit. The output impedance of vr at 10 MHz stays about 45%
above the landed figure (22.9 against 15.8 Ohm at tt).
