VR spread under mismatch
========================

1. Failure
----------

With the bandgap reference VR spreads with a sigma of 11.1 mV over the 20
fixed-seed mismatch samples at tt (0.261 to 0.297 V). The divider reference
gave a sigma of 4.2 mV over 10 samples. The mapper's slope scales with
0.28 V/VR, so the spread moves k at VCTRL 0.5 V by about 0.013 (1 sigma).

2. Cause
--------

The offset of the bandgap amplifier adds to the PTAT voltage of 53.8 mV, and
the PTAT part of vref is 0.11 V, so the offset appears twice over at vref.
The 4 um by 0.5 um pair has an offset sigma near 3 mV (est.). The copies of the core
current into the output add their own mismatch to the PTAT part, and the VR
amplifier adds its offset as before.

3. Attempts
-----------

The one change tried is listed in the next table, from the block testbench.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
1. bandgap pair 8 um by 1 um, four times the    bandgap loop 51.6 deg at ss_cold and
   area                                         54.4 deg at tt; t_vr_ns 44.1 ns at ss_cold
                                                and 33.3 ns at tt
=============================================== ==========================================

4. Fix
------

None yet. A larger pair loads na and nb, whose poles set the bandgap loop's
margin and the wake-up time, so a cure needs a pair with less capacitance per
area of matching or a reference with a larger PTAT voltage.
