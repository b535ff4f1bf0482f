Pre-VGA noise at 10 MHz is above its stretch goal
=================================================

1. Failure
----------

The stretch row noise_stretch allows 10 pA/rtHz of input-referred current
noise at 10 MHz, maximum gain and tt. The noise bench read 20.95 pA/rtHz
before the change of section 4. The noise_parts bench gave 11.33 pA/rtHz for
the battery replicas and servos of the pre-VGA, 9.25 for its two gate
batteries, 5.99 for its bias and 10.39 for the output mirrors of the drawn
attenuator. The row gates nothing, so the pre-VGA was changed only where no
other row and no margin that matters got worse.

2. Cause
--------

The battery currents flow into the copy gates gn and gp, where the 20 kOhm
battery resistor and its bypass capacitor set the impedance at 10 MHz. That
is about three times R1 at maximum gain, so the noise current of every
battery device reaches the input with a gain above 1. The servos cross over
at 30 to 65 MHz (ss_hot and ss_cold), so within the band the noise of each
replica device is copied to the main battery one for one.

A .noise run that prints each pre-VGA device (both halves, referred to the
input) named the largest terms. They are given in the next table.

============================================ ================
Device                                       pA/rtHz
============================================ ================
xmpu, 15 uA source of the gp battery         6.34
xmpur, its replica                           6.20
xmib, bias diode                             5.43
xmsp, gp battery sink, gm/ID 10.7 at tt      5.22
xmspr, its replica                           5.12
xmcs, input source                           3.13
xmpr, PMOS replica copy                      3.06
xmsn, gn battery sink, gm/ID 12.4 at tt      2.83
============================================ ================

The gp battery carries only 3 uA at tt, but its source and sink each carry
15 to 18 uA, because the drop changes sign across the corners.

3. Attempts
-----------

The following table lists the candidates in order, each building on the
one before unless stated. Noise is from the per-device .noise run on the
schematic at tt, which gave the same total as the noise bench within
0.01 pA/rtHz on the first and the last circuit. Wake-up is t_wake_high_ns of
the wake bench at tt (VCTRL 1.0 V), with the level of the half period from
200 to 250 ns in parentheses, because the bench reads in steps of 50 ns.

============================================ ========== ================ ====================================
Change                                       Noise      Wake-up at       Other figures
                                             (pA/rtHz)  VCTRL 1.0 V (ns)
============================================ ========== ================ ====================================
0. circuit before the change                 20.95      250 (-1.17 dB)   servo margin 65.2 deg (shp, ss_cold)
1. xmpu and xmpur replaced by 31 kOhm rppd   21.26      not run          rejected: the pull-up divides the
   pull-ups from VDD                                                     signal at gp, so the gain falls and
                                                                         every other group grows
2. sinks at half width and twice the length  not run    not run          rejected: vshp at 0.65 V at ss_hot,
   (W/L / 4), servo loads unchanged                                      the gp servo leaves its range
                                                                         (replica error -55 mV)
3. sinks at L 2 um (W/L / 2), servo mirror   20.50      not run          sink gm x 0.77, vshp 0.54 V at
   loads at L 2 um to match their density                                ss_cold
4. 3, and xccn 12.3 um, xccp 24.5 um square  20.31      250 (-1.15 dB)   gp settles about 15 ns earlier
   to keep the servo crossover
5. 4, and xcp 20 um, xcn 14 um square        19.51      250 (-1.15 dB)   VCTRL 0 unchanged (250 ns)
6. 5, and xcn 20 um square                   19.18      250 (-1.17 dB)   shp margin 59.0 deg at ss_cold: the
                                                                         long mirror loads add a pole
7. 6, and servo mirror loads 0.5 um by 1 um  19.16      250 (-1.17 dB)   shp margin 65.3 deg at ss_cold,
                                                                         crossover 63 MHz (was 65)
============================================ ========== ================ ====================================

The earlier trial of doubled bypass capacitors slowed the wake-up at
VCTRL 0. In the present circuit the gp servo slews vshp up after EN and sets
when gp settles at VCTRL 1.0 V, so the smaller xccp of candidate 4 pays for
the larger bypass capacitors of candidates 5 and 6. Note that the pre-VGA
bias term rose from 5.99 to 6.58 pA/rtHz across the candidates, although no
bias device was changed. Its noise reaches the NMOS and PMOS copies through
both replicas, and the two paths appear to cancel less well once the loop
gain or the gate bypasses change.

4. Result
---------

Candidate 7 is the circuit. The battery sinks xmsn, xmsp and their replicas
are 2 um long at their former widths, the servo mirror loads are 0.5 um by
1 um, the compensation capacitors are 12.3 and 24.5 um square, and both
bypass capacitors are 20 um square. The figures before and after the change
are given in the next table. Each was made by ``signoff sim`` with the
attenuator extracted, except noise_parts, which runs on the schematic.

===================================== ============ ============ =============
Figure                                Before       After        Corner
===================================== ============ ============ =============
noise.in_pa_rthz                      20.95        19.16        tt
noise_parts, battery servos           11.33        9.23         tt
noise_parts, batteries                9.25         7.54         tt
noise_parts, pre-VGA bias             5.99         6.58         tt
noise_parts, output mirrors           10.39        9.98         tt
wake, VCTRL 0 and 1.0 V (ns)          250, 250     250, 250     tt
wake, VCTRL 0 and 1.0 V (ns)          250, 200     250, 200     ss_hot
ac.bw_max_gain_mhz                    211.4        241.1        ss_hot
stab.pm_min_deg                       65.2         65.3         ss_cold
stab.pm_min_deg                       63.5         63.5         ss_hot
thd.thd_pct                           0.124        0.112        ss_cold
supply.idd_on_ma                      1.1985       1.198        tt
model.gain_err_db                     0.877        0.843        ss_hot
model.pole_pre_mhz                    472.5        472.6        ss_hot
model.loop_gain_min                   1.96         1.96         ss_hot
model.gain_err_db                     0.406        0.378        tt
range_db, worst mismatch draw         26.24        26.08        tt
===================================== ============ ============ =============

After the change, startup.op_spread_pct was 0 % at ss_cold and
gainlaw.range_db 30.74 dB at ss_hot (neither was run before it). The worst
mismatch sample is sample 8 in both runs, where the mapper sets the range.
The planted fault on xcn, regenerated for the new lines, still applies and
pulls pole_pre_mhz to 334 MHz at ss_hot on a patched copy.

The row stays missed. Without the output mirrors the rest gives
16.35 pA/rtHz, so 10 pA/rtHz needs a change in the drawn attenuator as well
as a quieter gp battery. The source xmpu and its replica are now the
largest pre-VGA terms (5.53 and 5.41 pA/rtHz). A pull-up of lower noise must
keep a high impedance at gp, which a resistor does not.
