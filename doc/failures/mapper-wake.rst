Mapper wake-up is too slow at low gain
======================================

1. Failure
----------

The wake_up row allows 200 ns from the EN edge until a 10 MHz tone is
within 1 dB of its final gain. Before the changes of section 4 the
whole-circuit wake testbench read 450 to 650 ns at VCTRL 0 (650 ns at ss_cold
and ss_hot) and 200 to 300 ns at VCTRL 1.0 V. The mapper block testbench gave
vg1 within 5 mV of its final value 504 to 618 ns after EN at VCTRL 0 and 190
to 288 ns at VCTRL 1.0 V. With an ideal source in place of the mapper, which
steps vg1 to its final value at the EN edge, the rest of the circuit settles
in 150 ns at ss_cold at both controls, so the mapper must hold vg1 within
about 5 mV of its final value from about 180 ns after EN.

2. Cause
--------

At VCTRL 0 the single-cell R1 replica moved only 0.035 V per volt of vg1, and
the servo output device is in triode because vg1 sits 64 to 116 mV below VDD.
The servo loop there had about 25 dB of gain and crossed over at 1.3 to
2.1 MHz. Its tail current was fixed, so the same loop crossed over at 14 MHz
at VCTRL 1.0 V, where the replica gain is about five times higher, and a
faster servo was not stable at the top of the law.

The inner loops also settled late. The folded-cascode sinks of the unit,
VCTRL and centring amplifiers carried the same current as the tail, so a fully
steered pair at start-up let the folded node float up and kick the output
through the compensation capacitor. The VCTRL node q3 can only be pulled down
by Rsk and Rv, which with the 16 um square capacitor took about 100 ns, and
the 16 um square Miller capacitor of the centring loop slewed for 100 ns.
While the inner loops settle the R1 replica is off, a1 sits at VDD and the
servo drives vg1 to within 10 mV of VDD. It then returns as fast as so1 can
climb back to its operating point.

3. Attempts
-----------

The following changes were simulated by an earlier circuit on the mapper block
testbench at tt and on the whole-circuit wake testbench. None met the row.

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

The next table lists the candidates of the present rework in order, each
building on the one before unless stated. Mapper figures are from the block
testbench at ss_cold and ss_hot, wake-up figures at VCTRL 0 and 1.0 V, and
loop figures from a loop-gain run opened at vg1r.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
1. each replica a chain of four xres cells      servo 8 to 9 MHz at VCTRL 0 and vg1 wake
                                                388 and 272 ns, but k_err_max 0.019 and
                                                0.029 (the split-pair centring sat 19 mV
                                                above VR at a 107 mV drop) and negative
                                                phase margin at VCTRL 0.5 and 1.0 V
2. chains of three cells, centring by two       mean held on VR, 4.3 to 4.6 MHz at
   pairs with own tails, servo pair 8 um by     VCTRL 0, phase margin 10 and -12 deg at
   1 um, sinks 4 um by 4 um                     VCTRL 1.0 V (34 MHz)
3. servo tail from copies of k I0               60 to 66 deg at 1.0 V, but k_err_max 0.028
                                                (folded branch at 5 uA, so1 cascode out
                                                of saturation)
4. servo sinks a fixed 2 uA plus half the       k_err_max within 0.01, 5.5 to 6.1 MHz at
   tail through a mirror                        VCTRL 0, 41 deg at 1.0 V (ss_hot); vg1
                                                wake 548 and 318 ns at ss_cold
5. unit and VCTRL sinks 3 uA, their             vg1 wake 234 and 153 ns at ss_cold
   capacitors and the centring capacitor 10 um
   square
6. servo tail floor halved to 0.75 uA           60 to 63 deg at 1.0 V; wake row 300 and
                                                200 ns (ss_cold), 350 and 200 ns (ss_hot);
                                                k_err_max 0.0155 at ff_hot
7. amplifier loads scaled with their branch     centring still 3.6 mV below VR at ff_hot
   currents, servo cascodes 8 um
8. servo load mirror at the current density     k_err_max 0.0072 to 0.0089; vg1 wake 187
   of xmo, centring amplifier back to 2 uA      to 289 ns and 141 to 204 ns
9. xmo 6 um by 0.5 um with its load mirror at   7.0 MHz at VCTRL 0, 67 deg or more; vg1
   the same density                             wake 95 to 252 ns; k at VCTRL 0 0.840
10. R0 1 percent longer                         k_err_max 0.0020 to 0.0084; wake row 200,
                                                250 and 250 ns at ss_cold, ss_hot and
                                                ff_cold; gain_range_mismatch 16.6 dB
                                                (servo offset up to 42 mV in one sample)
11. servo sinks 2 um by 8 um at 1 uA, loads     kept; k_err_max 0.0022 to 0.0090,
    4 um by 2 um, tail mirror 8 um by 4 um      servo 56.5 deg or more, worst
                                                gain_range_mismatch 27.24 dB
12. as 11 with the servo tail floor at 1.5 uA   39 deg at VCTRL 1.0 V (ss_hot), dropped
=============================================== ==========================================

Candidates 13 to 18 build on candidate 11. Their vg1 wake-up figures are from
a transient-only copy of the mapper testbench at tt, ss_cold and ss_hot, where
candidate 11 gives 244, 181 and 121 ns at VCTRL 0 and 207, 211 and 244 ns at
VCTRL 1.0 V. The wake row figures are from the whole-circuit testbench, given
at VCTRL 0 and 1.0 V, and k_err_max is from the mapper testbench.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
13. so1 anti-windup: a third of xmo into a      vg1 wake 163, 145 and 115 ns at VCTRL 0,
    4 uA sink on vbn, the excess through an     so1 held at 0.63 V at tt (0.18 V before);
    NMOS diode into so1, trip near 12 uA in     226, 220 and 261 ns at VCTRL 1.0 V;
    xmo                                         k_err_max 0.021 at ff_hot
14. as 13 with an NMOS diode from a1 to a2      vg1 wake 142, 175 and 129 ns, and 218,
                                                199 and 251 ns; k_err_max 0.021 at ff_hot
15. as 14 with a start-up hold of the VCTRL     wake row 150/150 (tt), 200/200 (ss_cold
    loop, pv at VDD and a3f2 at VSS until a     and ss_hot), 150/250 (ff_cold), 100/200
    copy of vbn beats an ib pull-up             (ff_hot); k_err_max 0.0022 to 0.0058 at
                                                the other corners but 0.022 at ff_hot,
                                                where k_clamp_err is 0.0102
16. as 15 without the a1 diode                  vg1 wake 153, 139 and 130 ns, and 139,
                                                188 and 212 ns; wake row 200/200 at
                                                ss_cold; k_err_max 0.022 at ff_hot
17. as 15 with q3 switched to vr in place of    wake row 200/200 (tt), 150/150 (ss_cold),
    the a3f2 hold                               150/250 (ff_cold); q3 follows the
                                                start-up dip of VR down to 0.1 V;
                                                k_err_max 0.021 at ff_hot
18. as 17 with 37 fF on rdy for a later         200/250 (tt), 200/200 (ss_cold), 150/250
    release                                     (ff_cold); rdy falls slowly and the
                                                switch opens before pv is released
=============================================== ==========================================

Candidates 19 to 21 build on candidate 15. Their wake row figures are from
the whole-circuit testbench at VCTRL 0 and 1.0 V, where candidate 11 run in the
same tree gives the figures of section 4, and k_err_max is from the mapper
testbench at ff_hot.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
19. so1 clamp as an NMOS source follower from   k_err_max 0.0093 at ff_hot (k_clamp_err
    VDD (gate scl, 0.6 V below so1 at the       0.0030); wake row 150/200 (tt), 150/250
    operating point); a3f2 hold gate from an    (ff_cold); q3 followed the start-up dip
    inverter; q3 switched to vr and pv held     of VR to 0.11 V and the 0.5 um switch
    until a ramp rdyd (2 uA into a 5 um square  released it 0.08 V below VR, so a burst
    capacitor) has fallen                       of Ips drove vg1 up to 1.15 V
20. as 19 with 2 um switches and the ramp at    wake row 200/100 (tt), 150/150 (ff_cold),
    1 uA into a 6 um square capacitor           250/200 (ss_hot); at ss_hot the switch
                                                opened 10 ns before pv was released, q3
                                                fell to 0.16 V and the so1 clamp tripped
21. as 20 with the switch gate one inverter     kept; wake row met at every corner (section
    after the release of pv and the ramp at     4), k_err_max 0.0022 to 0.0093, servo
    2 uA                                        62.0 deg or more in the whole circuit,
                                                worst gain_range_mismatch 26.83 dB
=============================================== ==========================================

4. Fix
------

The kept circuit is candidate 21. It meets the wake_up row at every corner.

At VCTRL 0 the delay was the servo wind-up while the R1 replica is off. vg1 ran
to VDD 60 to 75 ns after EN, so1 fell to about 0.1 V, and the servo needed a
further 120 to 150 ns to bring so1 back. A sense copy of xmo, a third of its
width, now drives a 4 uA sink, so the node scl trips when xmo carries about
12 uA, three times its operating current, at every corner. scl then lifts so1
through an NMOS source follower from VDD. At the operating point scl sits at
0.04 to 0.08 V, 0.6 V below so1, so the follower leaks nothing into so1. The
diode of candidates 13 to 18 sat at zero VGS with 0.8 V across it and raised
k_err_max at ff_hot from 0.009 to 0.022. A diode from a1 to a2 keeps a1 within
one VGS of a2 while the R1 chain is off.

At VCTRL 1.0 V the delay came from the start of the VCTRL loop. While vbn is
still rising the tail current of the VCTRL amplifier and the charge of Rv lift
the folded node a3f2, and q3 follows it through xc3. Once the sinks are up,
a3f2 falls back and drags q3 about 80 mV below VR, and the loop answers with a
burst of Ips that drives k up to about 0.6. A start-up hold now removes this
in three steps. A node rdy is precharged while EN is low and falls once a copy
of vbn beats a weak pull-up, 30 to 40 ns after EN. Until then a3f2 is held at
VSS. rdy also starts a 2 uA ramp on a 6 um square capacitor, and pv stays at
VDD and q3 on vr until the ramp has fallen, 52 to 76 ns after EN, by which
time VR has recovered from the dip of the bias start-up. q3 is then released
at VR with Ips at zero. The switch on q3 opens one inverter after pv is
released, so q3 is never left free while pv is still held. Every hold device
is driven from an inverter, so its gate sits at VSS after start-up.

Left to the divider of Rv and Rsk, as in candidate 15, q3 came out of the hold
0.1 V above VR at ff_cold. There VR is 0.293 V and Ips at VCTRL 1.0 V is about
37 nA, and q3 could only relax through Rsk and Rv, which took 60 ns.

The whole-circuit wake testbench gives the figures in the next table for
candidate 11 and candidate 21, both run in the same tree, at VCTRL 0 and
1.0 V.

========== ============== ============== ============== ==============
Corner     11 at 0 (ns)   11 at 1.0 V    21 at 0 (ns)   21 at 1.0 V
                          (ns)                          (ns)
========== ============== ============== ============== ==============
tt         250            250            150            200
ss_cold    150            200            200            200
ss_hot     250            200            200            200
ff_cold    200            200            150            150
ff_hot     200            200            150            200
========== ============== ============== ============== ==============

The figure is quantised to 50 ns half periods of the tone. In the readings of
200 ns the tone is within 0.7 dB of its final level from 200 ns on, and it is
outside 1 dB between 150 and 200 ns. The margin is therefore less than one
half period at tt, ss_cold, ss_hot and ff_hot.
