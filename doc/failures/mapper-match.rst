Mapper matching against its wake-up
===================================

The budget of the document "Duilex architecture" (section 8.3) is a sigma of
k at VCTRL 0 of at most 0.025 over the 20 samples, and of the gain at VCTRL
0.5 V of at most 0.8 dB, with the worst gain range of the samples at least
27 dB. The landed mapper (three-cell replica chains, a servo whose gain
follows k, one xmps copy) gives a sigma of k of 0.0505 at VCTRL 0 in the
whole circuit. Two reworks reached the matching budget, and each broke the
wake-up. Neither has landed.

1. First rework: seven-cell replicas and regulated diodes
---------------------------------------------------------

1.1 Failure
~~~~~~~~~~~

The budget asks for vg1 within 1.5 mV of its final value 110 ns after the EN
edge at VCTRL 0, 0.5 and 1.0 V at every corner, with VR and ib rising over the
40 ns after the edge, and at the same time for a sigma of k at VCTRL 0 of at
most 0.025 under mismatch (it was 0.044 on the mapper testbench). The landed circuit
(document "Mapper wake-up", section 4) reads 209, 250 and 256 ns at tt and 243, 291 and 272 ns at
ss_hot on the new testbench. The rework meets the matching budget but not the
wake-up, which ends slower than before.

1.2 Cause
~~~~~~~~~

Matching needs area in the mirror units that set I0, the floor and Ips, and a
large servo pair. The gate of a mirror then settles with the time constant of
its reference diode, C over gm, about 10 ns for the pg units and 12 ns for
the pv units (0.58 uA each), and the landed amplifier-driven loop is no
faster, because its crossover is the same C over gm times a fraction. Ips is
fixed at 1.17 uA by the 0.88 MOhm VCTRL input, so the pv units cannot run at
more current. The servo meets a pole of the R1 replica node (seven cells and
the 16 um by 2 um pair), near 16 MHz on the floor at ss_hot, and on the floor
its slew is its 0.38 uA tail against the compensation capacitor. Doubling the
servo currents did not move either limit.

1.3 Attempts
~~~~~~~~~~~~

The figures are vg1 within 1.5 mV at VCTRL 0, 0.5 and 1.0 V on the mapper
testbench at tt unless stated, each candidate building on the one before
unless stated. Loop margins are from Tian's injection on the block.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
22. seven-cell replicas at 9 uA, pair 16 um     sigma of k at VCTRL 0 0.017 (sensitivity);
    by 2 um, mirror units 1 um by 4 um and      u loop 18 deg, q3 loop 5 deg, servo below
    1 um by 8 um driven by the loop amplifiers  0 deg on the floor; vg1 rings past 1 us
23. regulated diodes (followers xnu, xnq),      loops 12 MHz and 74 deg, 10 MHz and 58 deg;
    hold network removed                        319, 372 and 536 ns (gu and gq slew from
                                                0 V for 100 ns)
24. as 23 with a slew boost on pg and pv from   pg fell to 0.08 V and u to 0.83 V;
    the floating folded node                    628 ns, dropped
25. as 23, vbn at 8 uA, vcp from vcn, vbn, gu   194, 266 and 455 ns
    and gq lifted by en through capacitors
26. copy cut by a detector on gq, knee moved    193, 269 and 458 ns; law within 0.0035
    to 0.99 V
27. vg1 held low while off, slew help from      196, 234 and 252 ns, but servo margin
    a1 - a2, servo capacitor 9 um square        29 deg at ss_hot, VCTRL 0.5 V; whole-
                                                circuit wake row 200 ns at tt and ss_hot,
                                                300 ns at ss_cold, 650 to 1000 ns at ff
28. standing 0.37 uA in the pv diode,           law within 0.0065, but the servo
    subtracted at a1 by matched NMOS units      oscillated on the floor; dropped
29. servo currents doubled (+11 uA)             253, 308 and 401 ns at ss_hot; no gain
30. five-cell replicas at 12.6 uA               servo 7 deg more at equal crossover;
                                                232, 319 and 330 ns; dropped for current
31. as 27 with direct pull-up and pull-down of  kept; servo 48 deg or more, 273, 264 and
    vg1 from a1 - a2, servo capacitor 11 um     231 ns at tt, 250 to 383 ns at the other
    square                                      corners
=============================================== ==========================================

1.4 Result
~~~~~~~~~~

Candidate 31 is kept. The sigma of k at VCTRL 0 is 0.018 over the 20 samples
and the servo keeps 60.6 deg or more in the whole circuit, but the wake-up
reads 231 to 383 ns at the five corners on the mapper testbench (best figure
231 ns, at tt and VCTRL 1.0 V), against the 110 ns budget. In the whole
circuit with the present bias block the wake row reads 250 to 300 ns at tt,
ss_cold and ss_hot, and 700 to 1000 ns at ff_cold and ff_hot, where VR is
0.294 V and the knee moves above VCTRL 1.0 V. The budget is reported unmet.
Reaching it needs either more current in the pv diode (a lower VCTRL input
resistance) or a servo whose replica node is faster than seven cells at 9 uA
allow.

2. Second rework: shorter replicas with a servo boost
-----------------------------------------------------

The second rework started again from the landed mapper and traded replica
length for speed. Its candidates, each building on the one before, are
given in the next table. Figures were read on the mapper block testbench
and, for the last candidate, in the whole circuit. The figures of the
intermediate candidates were not kept.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
1. degenerated unit and Ips mirrors, Ips four   not kept
   times larger, five-cell replicas, larger
   amplifier sinks and servo pair, start-up
   boost of the servo tail
2. four-cell replicas at 20 uA, servo           not kept
   capacitor 13 um square, knee at 0.99 V
3. servo capacitor 15 um square, longer pairs   not kept
   in the unit and VCTRL amplifiers, larger
   VCTRL and centring devices
4. servo floor tail from ib, longer unit and    not kept
   VCTRL pairs, five-cell replicas kept
5. four-cell replicas with the floor tail from  not kept
   ib, servo capacitor 11 um square, larger
   unit and VCTRL sinks, vbn at 10 uA
6. servo boost gated by the R1 replica being    not kept
   off
7. servo boost while pv is held and the R1      sigma of k at VCTRL 0 0.0167, mapper_law
   replica is off                               met; whole circuit with the constant-gm
                                                pre-VGA and the faster bias line: worst
                                                gain range 28.72 dB, sigma of the gain at
                                                0.5 V 1.08 dB, wake-up 400 to 450 ns at
                                                ss_hot at VCTRL 1.0 V, and no operating
                                                point at ss_cold
=============================================== ==========================================

3. Result
---------

Matching needs large, slow mirror units and a long replica, and the wake
budget needs the opposite at the same current. Both reworks met the sigma of
k and broke the wake-up row, so the landed mapper stays, and the rows
mapper_match, gain_mid_match and gain_range_margin are open. A lower VCTRL
input resistance, which lets the pv units run at more current, or a replica
topology faster than a chain of cells, is needed.
