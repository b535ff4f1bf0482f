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

6. vg1 start-up rework
----------------------

The candidates of this section change the mapper alone and build on the
circuit of section 5 with xcrdd at 6 um square. Node figures are from
copies of the wakenodes deck that also save the mapper's inner nodes, and
give the time after EN from which vg1 stays within 1.5 mV and within 5 mV
of its final value, as 1.5 mV/5 mV in ns, at ss_hot and VCTRL 0, 0.5 and
1.0 V (listed in that order) unless a corner or control is named. The
circuit of section 5 reads 228/210, 276/236 and 270/192 at ss_hot and
213/194, 205/196 and 204/196 at ss_cold. Wake figures are the worst of the
0 and 45 deg runs of a bench, and candidates build on the one before unless
stated.

At ss_hot the sequence that set the late vg1 was found to be longer than
section 5 gives. The unit loop (u, pg) and the centring loop (m, nm) settle
only 60 to 65 ns after EN, because I0 arrives before xmm sinks it, m rises to
0.47 V and a2 to 1.0 V. While a1 and a2 are that high the servo pair has no
tail headroom and vg1 stays put. pv then slews from VDD for 35 ns after the
hold, at the 2 uA of the VCTRL amplifier's tail, and only then does the
servo tail reach its operating current. At VCTRL 1.0 V the servo slews down
at its 0.75 uA floor tail against xcs, about 3 mV/ns.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
1. slew boost of the servo from a copy of the   292/223, 321/244 (VCTRL 0 and 1.0 V); the
   a1 clamp current, mirrored into a sink on    boost fires while the centring loop lifts
   asf2                                         m and drives vg1 to 1.10 V at VCTRL 1.0 V,
                                                which the floor tail brings down at
                                                7 mV/ns; dropped
2. vg1 precharge during the hold, an NMOS       229/211, 270/187; vg1 only reaches
   follower from VDD whose gate falls once a    0.54 V, the step couples through xcs,
   sense device from vg1 to vr conducts         lifts asf2 and so1 to 1.0 V and turns
   (vr + VTH)                                   xmo off, so vg1 falls back to 0.38 V
                                                when the hold ends; dropped
3. the sense node drives a 5 uA sink on asf2    final vg1 1.103 V in place of 1.065 V:
   in place of the follower                     after the hold the sense device conducts
                                                from vr into its drain, which then holds
                                                the sink partly on; dropped
4. 3 with the sense device's source switched,   200/173, 238/178 (VCTRL 0 and 1.0 V);
   xcrdd 3 um square                            vg1 runs on to 1.10 V while m is high at
                                                VCTRL 1.0 V, vr settles at 44.7 ns;
                                                dropped
5. local loop during the hold, the sense node   226/207, 270/219 (VCTRL 0 and 1.0 V); vg1
   driving a sink on asf2 and a pull-up on so1  swings between 0.43 and 0.72 V during the
                                                hold, vr settles at 65 ns; dropped
6. kick capacitors from enb onto pg (7 and      229/215, 268/225 and 226/212, 271/213
   4.5 um square) and from en onto nm (10 um    (VCTRL 0 and 1.0 V); pg is kicked to 0.46
   square)                                      and 0.62 V before vbn is up, u overshoots
                                                to 1.05 and 0.57 V, and the unit loop
                                                settles no earlier; dropped
7. the nm kick alone                            229/215, 272/214; the centring amplifier
                                                pulls nm back before I0 arrives; dropped
8. vg1 held at VDD while EN is low (a PMOS to   201/175, 246/206, 251/207; ss_cold VCTRL
   VDD in place of the NMOS to VSS), xcrdd      0 177/138; a1 stays below a2 while the
   3 um square                                  inner loops start, and R1 is closed from
                                                the EN edge; kept
9. servo tail and sinks raised by 3 uA (copies  250/185 at VCTRL 1.0 V; vg1 undershoots
   of pg behind series switches) for a window   to 0.65 V, opens the R1 chain and rings to
   after the hold (ramp on 8 um square)         0.92 V; dropped
10. as 9 with 1.5 uA                            253/121 at VCTRL 1.0 V, 252/211 at 0.5 V;
                                                vg1 within 5 mV at 1.0 V from 121 ns, the
                                                rest is pv creeping to its rail; kept
11. pv preset by a replica of xmps on a         pv pulled to 0.01 V during the a3f2 hold
    switched current                            (the replica was wired as a gate, not a
                                                diode, and the a3f2 hold pulls pv down
                                                through xa3c2); dropped
12. half-size dummy switch on q3 on the         q3 steps 2 mV in place of 9 mV at the
    opposite phase (rdydb)                      release; 204/157, 254/213, 258/123;
                                                ss_cold 177/135, 203/178, 162/153; kept
13. tail and sinks of the VCTRL amplifier       208/196, 281/240 (VCTRL 0 and 0.5 V); q3
    raised during the window                    overshoots by 30 mV; dropped
14. xcrdd 1 um square, hold released 37 ns      192/135, 243/203, 241/124; ss_cold 0.5 V
    after EN at ss_hot                          193/169; kept
15. 14 without the servo boost                  188/148, 230/192, 255/208; dropped
16. servo boost 0.75 uA, ramp on 12 um square   184/136, 232/191, 248/163; ss_cold 0.5 V
                                                202/174; wake 150 and wake_mid 200 at
                                                ss_hot (VCTRL 0.5 V, 90 deg); kept
17. compensation capacitor xc3 7 um square      229/216, 309/246, 200/165; the q3 loop
                                                rings; dropped
18. pv soft-held by a wide PMOS diode in place  pv pulled to 0.06 V by the a3f2 hold;
    of VDD                                      dropped
19. pv kicked down from rdyq at the release,    5 um square: pv to 0.60 V, q3 rises
    5 um and 2.7 um square                      36 mV, 208/171, 271/219, 370/189;
                                                2.7 um square: 186/144, 199/155, 279/186;
                                                wake, wake_mid and wake_again 150 at
                                                ss_cold, ss_hot and ff_hot; stability
                                                50.1 deg, pm_map 56.4 deg or more; but the
                                                mapper bench's operating point at ss_cold
                                                and 1.14 V (VCTRL 0.5 V) fails, falls back
                                                to a transient one and lands in the off
                                                state, so mapper_law reads 4.3e6; kept
                                                with 21
20. 19 without the servo boost                  188/125, 194/151, 285/188; wake 200 at
                                                ss_cold and ss_hot (VCTRL 1.0 V); dropped
21. boost starting when a first ramp ends and   225/182, 224/179, 281/210; dropped
    ending with a second
22. boost devices on a diode of their own (bg,  mapper operating point converges at
    3 uA from vbn), switched at the gate        every corner and supply; 210/164,
    (a series switch from rdydb and one from    273/131 (VCTRL 0.5 and 1.0 V); wake_mid
    the ramp)                                   200 at ss_hot; kept
23. the ramp through two inverters (bsd), so    213/154, 274/159 (VCTRL 0.5 and 1.0 V);
    the window ends at VDD/2 of the ramp        wake and wake_mid 150 at ss_hot; wake 200
                                                at ss_cold (VCTRL 0, 0 deg), where vg1
                                                stays 25 mV high until 120 ns because m
                                                stays above 0.48 V until 90 ns; kept
24. vg1 held at VDD until the hold ends (gate   181/143 at VCTRL 0, ss_cold VCTRL 0
    rdydb in place of en)                       185/176; vg1 no longer lifted to 1.33 V
                                                by the R1 gates; kept
25. nm kicked from en (8 um square)             ss_cold VCTRL 0 183/176; dropped
26. m held at VSS while EN is low               ss_cold VCTRL 0 178/121; 179/143,
                                                213/154, 269/158; m is no longer lifted to
                                                0.45 V through the R1 chain while off;
                                                kept
=============================================== ==========================================

Candidate 26 is the circuit. vg1 now starts at VDD with every R1 closed, the
VCTRL loop is released about 37 ns after EN with pv kicked past the dead band
of xmps, and the servo carries a boost for about 120 ns after the release.
The settling of vg1 from the wakenodes bench (``make wake-timeline``) is
given in the next table, in ns after EN, against the circuit of section 5.

============== ============== ============== ============== ==============
Corner, VCTRL  1.5 mV before  1.5 mV now     5 mV before    5 mV now
============== ============== ============== ============== ==============
ss_cold, 0     213.0          178.2          194.0          121.2
ss_cold, 0.5   204.9          215.3          195.9          155.0
ss_cold, 1.0   204.1          179.5          195.6          107.7
ss_hot, 0      228.1          179.7          209.6          142.7
ss_hot, 0.5    275.7          213.2          235.7          154.2
ss_hot, 1.0    270.2          269.8          192.2          157.8
============== ============== ============== ============== ==============

vg1 does not reach its 1.5 mV budget of 110 ns at any point. The servo still
settles with its own time constant of about 30 ns after the inner loops, and
at ss_hot and VCTRL 1.0 V the last 2 mV come from pv creeping to the upper
rail of the VCTRL amplifier (0.89 to 0.92 V), where Ips is a few nA. Within
5 mV, which is about 0.7 dB of gain, vg1 is settled 108 to 158 ns after EN,
and the wake rows are met at every corner. The rows read as follows, each
figure the worst of the bench's controls and phases.

==================== ======== ====== ======== ======== ======== ========
Row                  Limit    tt     ss_cold  ss_hot   ff_cold  ff_hot
==================== ======== ====== ======== ======== ======== ========
wake_up              200 ns   150    100      150      100      100
wake_margin          150 ns   150    100      150      100      100
wake_margin_45       150 ns   150    150      150      150      150
wake_margin_mid      150 ns   100    100      150      150      150
wake_margin_mid_45   150 ns   150    100      150      150      150
wake_margin_again    150 ns   150    150      150      150      150
==================== ======== ====== ======== ======== ======== ========

The guard rows hold. stability reads 50.1 deg at ss_cold (the P servo of the
pre-VGA, unchanged) with pm_map at 65.8 deg or more at ss_cold and 56.5 deg or
more at ff_hot, start_up reads 0 % at ss_cold and ff_cold, and on the mapper
bench at every corner and supply mapper_law reads 0.0074 (ff_hot, 1.26 V) and
mapper_clamp 0.0031 (ff_hot, 1.14 V), the figures of the circuit before. The
servo pair, the replica chains and the mirror units are unchanged, and the
boost is off outside its window. The mismatch samples of k_vctrl0 were not
run. The mapper draws 80.7 uA at tt and 1.2 V, as before, since every added
branch is off once the window has ended. VR settles in 23.5 and 35.0 ns at
ss_cold and ss_hot. Every figure of 150 ns is at the limit, with no half
period of margin.

The rework was merged with the drawn pre-VGA and run through a full
``signoff run`` on a clone of commit b5222bf. There the wake rows at the
0 and 90 deg phases were met, but wake_margin_45, wake_margin_mid_45 and
wake_margin_again still read 200 ns at ss_cold (45 deg), and the new start-up
aids broke operating points: the model bench's linear deck failed at
ss_cold, 5 of the 20 mismatch samples of the gainlaw bench ended their dc
sweep early, and with the planted floor-gate fault the mapper bench found no
operating point at ss_cold and 1.14 V. The rework was therefore taken out
again, and the mapper is that of section 5.
