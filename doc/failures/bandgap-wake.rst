Bandgap reference and bias line wake up too slowly
==================================================

1. Failure
----------

The node budget of the wake-up gives the bias block 40 ns from the 50% point
of the EN edge until VR is within 2 mV of its final value, every sink current
within 1% and xcm within 1%. The landed block, with VR from a resistor
divider of VDD, settled in 42 to 54 ns in the block testbench. The first
bandgap references took 55 to 175 ns on their own.

2. Cause
--------

A current-mode (Banba) core at 3.9 uA a branch needs R1 of 320 kOhm from each
core node to ground. The rppd capacitance of R1 set a pole near 50 MHz, so
the loop could not cross above 25 to 30 MHz with a 60 deg margin, and its
nodes charged from zero at 1.5 to 4 uA into 60 to 90 fF. While they charged,
na rose ahead of nb, so the amplifier drove pg low and vref overshot to 0.4
to 0.58 V. With the branch currents set by R1 alone, VA and VB were also equal
at a false operating point near 0.1 V of vref.

In the block the bias line added its own delay. nbias carries about 1 pF of
gates and charged from IBIAS in 15 to 20 ns, and pbias, the cascode gate and
xcm followed it.

3. Attempts
-----------

The first candidates ran in a testbench of the reference alone at tt, with
nbias from a 20 uA diode and EN at 10 ns. The figure is the time from EN
until vref stays within 1 mV of its final value.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
1. Banba core, 3.9 uA a branch, start-up sink   65 ns, overshoot to 0.58 V, 54 deg at
   on pg released by na through a long PMOS     27.5 MHz; 15.6 uA, of which 2.1 uA in the
   pull-up                                      pull-up
2. 1 with a 5 um square kick capacitor from     62 ns, overshoot to 0.52 V; 57 and 59 ns
   the enable edge on pg                        with 7 and 9 um
3. 2 with a 4 um square balance capacitor on    55 ns, overshoot 0.297 V; with 5 um the core
   na                                           held vref at 0.09 V, because the start-up
                                                let go at na 0.35 V where R1 balanced the
                                                two branches
4. R1a 3% long, current comparator start-up,    loop margin 35 to 40 deg, 110 to 175 ns
   kicks of na, nb and ne
5. preset window of about 10 ns: a PMOS diode   73 to 83 ns; pg fell from VDD through
   on pg at 3.75 uA, the amplifier tail off     300 fF of gates at 3.75 uA
6. 5 with core PMOS of 2 um by 1 um and a       46 ns; an ideal R1 cut the phase lag of the
   4 um kick on pg                              core at 30 MHz from 32 to 13 deg
7. PTAT core without R1, vref summed from I3    53 ns at 83 deg and 19 MHz; with a 5 uA
   and VEB3 in R3a and R3b                      tail and loads at the core density 35 ns
                                                at 65 deg and 35 MHz, overshoot 0.40 V
8. 7 with kicks of pg, dm, na, ne and nv        25 ns
=============================================== ==========================================

Candidate 8 went into the block. The next figures are from the block
testbench (t_vr_ns, t_ib_ns and t_xcm_ns), each building on the one before.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
9. cascode gate from an IBIAS drop in xrcas,    the NMOS switch had no overdrive at the
   NMOS switch at the pin, VR sinks 1 um by     pin, which sat at 0.98 V, and the sinks
   0.5 um                                       gave 9.32 uA; the weak VR sinks let the x
                                                plants lift vr to 1.5 V with xcm held at
                                                0.06 V
10. PMOS switch, VR sinks 2 um by 0.5 um        32, 18 and 45 ns at tt
11. pbias kick from enk, a third of the xcm     33.7, 17.1 and 36.4 ns at tt; t_vr 44 ns at
    capacitor returned to ena                   ss_cold, t_xcm 42 and 43 ns at ss_hot and
                                                ff_hot; the VR sinks gave 6.2 uA each at
                                                ss_cold
12. VR sinks 4 um by 2 um, as the diode         t_vr 37.9 ns at tt and 46 ns at ss_cold,
                                                t_ib 22 to 28 ns; 109.8 uA at tt
13. kick of nb as well as na and ne             bandgap loop 43 to 48 deg, t_vr 56 ns at
                                                ss_cold
14. na 4 um and ne 6.5 um kicks, none on nb     t_vr 25.7 ns at ss_cold and 37 ns at tt,
                                                but 44.2 ns at ss_hot; t_xcm 45.0 and
                                                46.8 ns at ss_hot and ff_hot
15. nbias kick of 0.15 pF from ena, VR sinks    kept; every figure within 40 ns at every
    2.6 um by 1 um, pbias kick 5.5 um           corner (section 4)
=============================================== ==========================================

4. Fix
------

The kept reference is a PTAT core with no resistor to ground, which leaves
zero current as its only false state and keeps na and nb at 20 to 50 kOhm.
Its output adds VEB3/R3b to the PTAT copy in R3a || R3b. Capacitors from the
enable edge land pg, dm, na, ne and nv near their operating levels, so the
core starts at about its final current, and the na and ne kicks are in the
ratio of the node capacitances, so the amplifier sees no step while the nodes
settle. A kick on nb, the high-impedance node of the loop, cost 20 deg of
margin and was dropped.

In the bias line the cascode gate comes from the IBIAS drop in xrcas and
needs no bias branch, and capacitors from the enable edge lift nbias, pbias
and xcm toward their levels. The VR sinks are 1 um long and load nbias with a
third of the gate area of sinks drawn like the diode.

The block testbench gives the figures in the next table for candidate 15
with the follower changes of ``follower-margin.rst``, at the first EN edge.

========== ========== ========== ========== ==========
Corner     t_vr_ns    t_ib_ns    t_xcm_ns   pm_bg_deg
========== ========== ========== ========== ==========
tt         24.1       12.5       30.3       66.4
ss_cold    31.3       12.8       24.6       64.4
ss_hot     28.0       17.1       37.0       67.5
ff_cold    22.8       9.0        23.9       65.6
ff_hot     17.9       14.1       36.6       68.4
========== ========== ========== ========== ==========

In the whole circuit at ss_hot, with no tone, vr is within 2 mV 50 ns after
EN (62 ns before) and within 5 mV after 42 ns (55 ns before). The pre-VGA
replica nodes drive current into vr before its follower is up, which lifts
vr to 0.55 V for a few ns and then lets it fall to 0.05 V as xcm overshoots.
