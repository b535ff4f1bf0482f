Mapper wake-up is too slow at low gain
======================================

1. Failure
----------

The wake_up row allows 200 ns from the EN edge until a 10 MHz tone is
within 1 dB of its final gain. In the whole circuit at tt the tone at
VCTRL 1.0 V settles in about 250 ns and the tone at VCTRL 0 in 700 to
1100 ns. The mapper block bench gives vg1 within 5 mV of its final value
686 ns after EN at VCTRL 0 and 238 ns at VCTRL 1.0 V (tt), and 626 to 783 ns
at VCTRL 0 over the other corners. The mapper budget is 100 ns.

2. Cause
--------

At VCTRL 0 the R1 replica moves only 0.035 V per volt of vg1, and the
servo output device is in triode because vg1 sits 64 to 116 mV below VDD.
The servo loop there has about 25 dB of gain and crosses over at 1.3 to
1.6 MHz, a time constant near 110 ns. While the inner loops of the mapper
settle, up to about 180 ns after EN, the servo also drives vg1 to within
about 20 mV of VDD, and it returns at about 0.1 V/us.

3. Attempts
-----------

The following changes were simulated on the mapper block bench at tt and
the whole-circuit wake bench. None meets the row.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
bias branches of the mapper doubled to 4 uA     kept; VCTRL 0 wake-up 976 to 686 ns
compensation capacitor divided by 4             servo phase margin 27.6 deg at VCTRL 1.0 V
compensation capacitor 12 um square             240 and 341 ns at tt, 490 to 715 ns at
                                                VCTRL 0 at the other corners
smaller servo output device                     k error 0.015
servo tail current scaled with k                k error 0.031
vg1 preset to VDD while disabled                1002 and 284 ns
the same, and the servo output preset to VSS    1525 and 453 ns
NMOS anti-windup clamp on vg1                   217 ns at VCTRL 0, but k falls to 0.754
=============================================== ==========================================

4. Fix
------

Not fixed. The row stays on the pending list with its best figure. A
servo that keeps its gain at VCTRL 0, for example one that senses the
replica currents instead of the drop across a replica whose resistance
hardly moves with vg1, is the next candidate.
