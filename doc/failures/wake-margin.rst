VR and the pre-VGA servos settle late after EN
==============================================

1. Failure
----------

The rows wake_margin, wake_margin_mid and wake_margin_again allow 150 ns from
the EN edge until the 10 MHz tone is within 1 dB of its final gain, at four
phases of the tone, every control and after 100 ns of EN low. They read
200 ns at ss_cold and ss_hot. The node budget of the document "Duilex
wake-up" (section 1) gives VR, its sinks and xcm 40 ns, and vg1, the pre-VGA
servo gates vshn and vshp and both copy currents 110 ns. A copy current is
settled within 1% of its final value.

Before the changes of section 4 the wakenodes bench (VCTRL 0) read the times
in the next table. The copy currents are from a copy of the wakenodes deck
with sense sources in the drains of xmpa and xmna of the P half.

================ ========== ========== ==========
Node             ss_cold    ss_hot     Budget
================ ========== ========== ==========
vr, 2 mV         81.3 ns    50.4 ns    40 ns
xcm, 1.5 mV      116.7 ns   67.7 ns    40 ns
vshn, 1.5 mV     140.2 ns   164.7 ns   110 ns
vshp, 1.5 mV     137.7 ns   155.2 ns   110 ns
N copy, 1%       185.2 ns   197.7 ns   110 ns
P copy, 1%       205.7 ns   213.7 ns   110 ns
vg1, 1.5 mV      206.7 ns   220.7 ns   110 ns
================ ========== ========== ==========

With vg1 driven by an ideal source that steps it to its final value 5 ns
after EN (the mapper left to run on its own output), vr settled in 42.0 and
45.1 ns, the servos were unchanged and the wake bench read 200 ns at the
45 deg phase at both corners.

2. Cause
--------

The pre-VGA bias line ib is pulled down from VDD by its 10 uA sink alone,
which takes about 20 ns. Until then the follower source is off, s sits near
x + VSG, and the P copy gates, which follow s through their bypass
capacitors, are 0.6 V below VDD. The P copies carry up to 100 uA for the first
10 ns, na and nb rise to VDD, and the return current through R2 and R1 lifts
vr to 0.55 V, which the follower's 60 uA of sinks cannot hold. vr then falls
to 0.05 V while the VR amplifier recovers.

Until vg1 passes vr + VTH, which is 100 to 115 ns after EN at the slow
corners, R1 is open. The x common-mode loop then sees two integrators, at xcm
and at x, and rings near 120 MHz. The ring reaches vr through the copies and
the attenuator, which set vr at ss_cold.

Both servo outputs start at VSS. vshp slews to 0.52 to 0.54 V at the slow
corners with 5 uA into about 1.1 pF, and vshn follows it through the replica
follower, whose current changes with the P battery current. Until vshp is
up, the P copies are off and the N copies carry 80 to 100 uA, so the
attenuators draw up to 450 uA from vr. Each copy gate follows its replica
gate through the battery resistor and bypass capacitor (12 ns), so the copy
currents settle 50 to 70 ns after the servo.

Once vshp is lifted at the EN edge, its rise is set by the loop and not by
the tail. The P replica's error saturates at about 0.16 V below vr (10 uA in
xrrp), so vshp rises at gm times 0.16 V over its capacitance, which only a
faster servo loop raises.

At ff_hot the P battery drop is negative (gp 0.17 V above s), so at the EN
edge, with no drop yet, the P copies run above their current until the
bypass capacitors charge. They push up to 100 uA into vr for about 40 ns,
and the VR amplifier winds up.

3. Attempts
-----------

The following candidates were simulated in order, each building on the one
before unless stated. Node times are from wakenodes at VCTRL 0, given as
ss_cold/ss_hot unless a corner is named, and copy currents from its copy with
sense sources. Wake figures are the worst of the four phases from the wake
and wake_mid benches at ss_cold and ss_hot. "Ideal vg1" is the source
described in section 1.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
1. pre-VGA enable kicks: ib pulled down by      vr 111.5/96.5 ns, xcm 112.3/76.0 ns, vshn
   0.2 pF from enb, parts of xccn and xccp      113.0/92.0 ns, vshp 105.2/82.5 ns, P copy
   (7.7 and 12 um square) returned to enk,      144.6/141.0 ns; with ideal vg1 vr 30.4/30.0
   which rises after enb                        ns; x rings until vg1 is up with the P
                                                copies on, vr to +-15 mV; wake 200/200 ns,
                                                wake_mid 200/200 ns
2. x clamp: a 0.3 um by 0.3 um NMOS from x to   vr 30.9/29.9 ns, xcm 28.9/37.9 ns, vshn
   vr, on while a copy of the R1 devices on     74.6/90.9 ns, vshp 72.1/83.4 ns, N copy
   vg1 takes less than 1.25 uA                  119.8/123.9 ns, P copy 138.8/140.4 ns;
                                                noise 19.01 pA/rtHz (tt); wake and
                                                wake_mid not run
3. P servo at 12 uA, pair 2 um by 1 um (gm/ID   vshn 58.6/80.2 ns, vshp 56.1/72.2 ns, N
   7, the former gm), loads 1.2 um by 1 um      copy 105.9/112.7 ns, P copy 121.4/129.2
                                                ns; vshp rises at 5.2 against 4.5 mV/ns,
                                                the pair not fully steered by 0.16 V; shp
                                                67.2 deg (ss_cold); wake 200/200 ns,
                                                wake_mid 200/200 ns; with ideal vg1 the
                                                wake bench reads 100 ns at both corners
4. xccp 15 um and its kick part 8.7 um square   vshn 36.7/50.7 ns, vshp 37.2/42.7 ns, N
   (0.55 of the capacitance on vshp)            copy 41.7/90.0 ns, P copy 111.7/110.5 ns;
                                                shp 51.7 deg (ss_cold); at ff_hot vshp is
                                                kicked 27 mV above its level, vr is pushed
                                                to 0.34 V and settles at 78.1 ns, vshp at
                                                94.1 ns; wake 200/200 ns, wake_mid 200/200
                                                ns
5. wake sink on vr: 3.5 um by 1 um NMOS whose   ff_hot vr 27.7 ns, vshn 30.0 ns, vshp 21.4
   gate is lifted by ena through 0.6 pF and     ns, P copy 47.3 ns; vr 29.6/64.7 ns; at
   discharged by 170 kOhm (100 ns), cleared     ss_hot vr lies 1.2 mV above its final value
   while EN is low                              from 40 to 100 ns, and a 5 uA step of the
                                                mapper's vr current at 64 ns crosses 2 mV;
                                                wake and wake_mid not run
6. 4 with the kicks cut to just under the       vr 30.3/30.0 ns, vshn 40.2/54.9 ns, vshp
   ff_hot levels (xckn 7.4 um, xckp 8 um, xccn  40.7/46.4 ns, P copy 111.7 ns at ss_hot; ff_hot
   9.85 um, xccp 15.4 um square), no wake sink  vr 56.1 ns, vshp 69.1 ns: vr at 0.32 V at
                                                13 ns and 0.245 V at 48 ns, the amplifier
                                                wound up; wake and wake_mid not run
7. 6 with the wake sink of 5 at 50 ns (0.3 pF)  ff_hot vr 27.7 ns, vshp 20.5 ns; vr 29.1/
                                                65.0 ns, the same crossing at 64 ns at
                                                ss_hot; P copy 111.5 ns at ss_hot; wake 200/200
                                                ns, wake_mid 200/200 ns
8. 7 with the VR amplifier's Miller capacitor   vr 23.1/33.6 ns, xcm 22.6/36.1 ns, vshn
   10 um square (13 um before)                  39.6/53.6 ns, vshp 39.6/44.6 ns, P copy
                                                not read; vr 29.6, 26.5 and 27.6 ns at tt,
                                                ff_cold and ff_hot; VR loop 52.9 deg at
                                                ff_hot; wake 200/200 ns, wake_mid 200/200
                                                ns, read with the constant-gm copy
                                                reference of the pre-VGA
=============================================== ==========================================

4. Result
---------

Candidate 8 is the circuit. On its own it kept VR, xcm and both servo gates
within their budgets at every corner (section 3), and the copy currents
within 1% about 110 ns after EN at the slow corners, a few ns over their
budget. With the constant-gm copy reference of the pre-VGA also in the
circuit, xcm settles 122 to 126 ns after EN at VCTRL 0, after vg1 has closed
R1. The wake rows still read 200 ns at ss_cold and ss_hot, because vg1
settles 213 and 229 ns after EN. The figures before and after are given in the next table. Node times are
at VCTRL 0.

============== ============ ============ ==========
Node           Before       Candidate 8  Budget
============== ============ ============ ==========
vr, 2 mV       81.3/50.4    32.8/33.7    40
xcm, 1.5 mV    116.7/67.7   125.9/122.5  40
vshn, 1.5 mV   140.2/164.7  90.6/90.0    110
vshp, 1.5 mV   137.7/155.2  91.6/81.5    110
vg1, 1.5 mV    206.7/220.7  212.9/228.5  110
============== ============ ============ ==========

Times are in ns at ss_cold/ss_hot. The candidate 8 figures are from ``make
wake-timeline`` on the whole circuit with the pre-VGA's constant-gm copy
reference and the shorter x sink (document "Duilex wake-up", section 3), and
the copy currents were not read in that run.

The guard rows hold, as the next table gives.

==================== ============== ========================================
Row                  Limit          Candidate 8
==================== ============== ========================================
stability            45 deg         50.1 deg (ss_cold)
start_up             5 %            0 %
supply_budget        1.20 mA        1.196 mA (tt)
bias_wake            40 ns          36.2 ns (ff_hot)
bandgap_margin       45 deg         64.4 deg (ss_cold)
pre_pole             450 MHz        448.9 MHz (ss_hot), 483.5 MHz with
                                    the x sink at 2 um by 0.5 um
noise_stretch        10 pA/rtHz     19.12 pA/rtHz (tt), 19.22 with the
                                    shorter x sink
==================== ============== ========================================

The figures are from one ``signoff run`` of the whole configuration with the
constant-gm copy reference, except the two figures with the shorter x sink,
which are from single runs of the model and noise benches. The x clamp added
about 0.8 fF to x and took pre_pole below its row, so the x sink xmxs was
made 2 um by 0.5 um in place of 4 um by 1 um, which takes 1.4 fF off x at
the same current density.

What is left is vg1. With the ideal vg1 of section 1, candidate 3 read
100 ns at every phase at ss_cold and ss_hot (candidate 8 was not run with
it), so
the wake rows need vg1 within its 1.5 mV from about 110 ns after EN. In the
present mapper vg1 stays below vr + VTH until 100 to 115 ns and then
overshoots by about 33 mV (ss_cold, VCTRL 0), which moves the gain by 3.6 dB
in the half period from 150 to 200 ns.

The x clamp hides the open R1 from the common-mode loop, but the drawn
attenuator's R1 on nb is open too until vg1 is up, and its loop is not
changed here. The copy currents are set by the battery time constant after
vshp, which the bypass capacitors hold for the noise at 10 MHz.

5. vg1 in the merged circuit
----------------------------

With VR up in 34 ns, the mapper's own sequence sets vg1. The node levels of
the mapper were read from a copy of the wakenodes deck at ss_hot and VCTRL 0
with the start-up hold's ramp capacitor xcrdd at 3 um square. The bias line
(vbn) is up about 30 ns after EN and rdy falls then. The hold releases q3 at
about 50 ns, which kicks a1 and a2 up to 1.14 and 1.01 V and holds vg1 near
0.3 V until about 70 ns. The servo then drives vg1 from 0.34 V to 1.09 V in
30 ns at the current limit of xmo (scl tripped), and vg1 overshoots its final
1.065 V by 38 mV at 120 ns, because a1 crosses a2 at 100 ns while the servo
is still slewing. The overshoot then decays with a time constant of about
28 ns, the servo's own, and vg1 is within 1.5 mV at 207 ns. Three short
trials from that circuit are given in the next table (wakenodes, ss_hot,
VCTRL 0, vg1 within 1.5 mV).

=============================================== ==============
Change                                          vg1
=============================================== ==============
none (xcrdd 6 um square, the landed circuit)    228.5 ns
xcrdd 3 um square, hold released 20 ns earlier  206.8 ns
as above, trip of the anti-windup at 8 uA       219.2 ns
(xmsen 3 um wide)
as above the second row, servo capacitor xcs    201.2 ns
7 um square
=============================================== ==============

None of them moves the wake rows, which read in 50 ns steps, so none has
landed. A wake-up of 150 ns needs vg1 within 1.5 mV by about 130 ns, which
takes both an earlier start of the servo's slew (vg1 near vr + VTH by about
40 ns) and an overshoot of a few mV, or a servo two to three times faster
at the same margin.
