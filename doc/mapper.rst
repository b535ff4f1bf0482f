Duilex control mapper
=====================

1. Design
---------

The mapper turns the ground-referred control voltage VCTRL into the gate
voltage VG1 of every R1 transresistor, so that k = R2/R1 follows
k = 0.85 - 0.65 VCTRL/1.0 V. It drives VG2, the gate of every R2, to VDD.

The ratio is set on a triode replica of the transresistor cell. One xres cell
with its gate on VG2 carries a current I0 of 12 uA, and one xres cell with its
gate on VG1 carries k I0. A servo amplifier drives VG1 until the two drops are
equal, which makes R2/R1 = k. The drop is about 15 mV at tt and 21 mV at
ss_hot, so the cells stay well inside triode. Both replica cells return to a
node m, and a second loop holds the mean of the R2 cell terminals at VR. Each
replica channel is therefore centred on VR, the same bias as the cells in the
amplifier, and the chord resistance of the replica matches the small-signal
resistance there. A replica with its return on VR and its drop above VR reads
k about 0.009 low at VCTRL 1.0 V, which this centring removes.

VCTRL enters through an on-chip rppd resistor Rv of 1.016 MOhm and an NMOS
switch into a node q3, which a third loop holds at VR. A resistor Rsk from q3
to VSS and a PMOS source xmps complete the node, so xmps carries
VR/Rsk + (VR - VCTRL)/Rv. Eight times this current feeds the R1 replica. The
unit current I0/4 is VR/R0, forced by a fourth loop across a resistor R0 of
the same rppd type. Hence

    k = 2 R0 (1/Rsk + 1/Rv) - 0.65 (VCTRL/1.0 V)(0.28 V/VR)

with Rv/Rsk = 3.67 and R0/Rv = 0.091, which gives 0.85 at VCTRL 0. Rv
in this expression includes the 10 kOhm VCTRL source and the switch. The spread
of rppd cancels in every term. The slope is referenced to VR, so it scales
with 0.28 V/VR, while k at VCTRL 0 does not depend on VR. At VR of 0.26 and
0.30 V the mapper gives k at VCTRL 1.0 V of 0.152 and 0.245 at tt, and k at
VCTRL 0 stays at 0.851 and 0.850.

Every current that sets k is a PMOS copy with its drain within 10 mV of VR,
built from 1 um fingers of one length. NMOS copies are kept out of the ratio,
because an sg13_lv_nmos at 0.28 V drain changes its current by 0.5 to 0.9
percent for 10 mV of drain voltage.

The four loops use folded-cascode amplifiers with PMOS inputs near 0.28 V.
In the servo, VCTRL and unit loops the compensation capacitor returns to the
folded node of the amplifier (current-buffer compensation). A plain Miller
capacitor failed on the VCTRL loop, where xmps carries only 0.31 uA at VCTRL
1.0 V and the right-half-plane zero falls inside the loop. The centring loop
keeps a plain Miller capacitor, because its output device carries about 20 uA
and the same capacitor on the folded node left it with 14 deg.

2. Ports
--------

The subcircuit is ``mapper vdd vss vctrl vr ib en vg1 vg1r vg2``. The ports
are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Function
   * - vdd, vss
     - Supply, 1.14 to 1.26 V.
   * - vctrl
     - Control input, 0 to 1.0 V. It is a resistive input of 1.016 MOhm to
       a node at VR, opened by a switch when en is low. The pin current is
       (VCTRL - VR)/1.026 MOhm, from -0.27 to +0.70 uA.
   * - vr
     - VR reference, 0.28 V. It feeds only amplifier gates and carries no
       DC current.
   * - ib
     - Bias input. The bias block sinks 10 uA out of this pin from a PMOS
       diode (W 4 um, L 0.5 um) inside the mapper.
   * - en
     - Enable, CMOS level, high enables.
   * - vg1
     - Servo output to every R1 gate. It is pulled to VSS when en is low.
   * - vg1r
     - Gate of the R1 replica. The level above ties it to vg1. A stability
       testbench breaks the servo loop here.
   * - vg2
     - Gate of every R2, VDD when enabled and VSS when disabled.

The slope assumes the 10 kOhm VCTRL source of the Duilex testbenches, which
adds to Rv. A source of Rs changes k at VCTRL 1.0 V by
0.46 (Rs - 10 kOhm)/1 MOhm, so a source of 0 Ohm lowers it by 0.005.

3. Supply current
-----------------

The current from VDD is given in the next table, simulated at VCTRL 0.5 V and
tt unless stated. The copies of ib with a length other than that of the ib
diode carry 10 to 15 percent above their nominal value.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Branch
     - Current (uA)
   * - ib diode
     - 10
   * - bias for the cascodes and sinks (three branches)
     - 6.8
   * - four amplifier input stages with their folded branches
     - 21.6
   * - servo output stage
     - 6.9
   * - unit current and R2 replica (3 + 12)
     - 15.0
   * - xmps and R1 replica (0.8 + 6.3)
     - 7.1
   * - total
     - 67.4
   * - total over the five corners
     - 64.1 to 71.7

With en low and the ib sink off the mapper draws 1.7 nA from VDD, 56 pA from
vctrl and 3 pA from vr (tt, VCTRL 1.0 V).

4. Simulated performance
------------------------

The mapper testbench measures k on a separate pair of xres cells, one with its
gate on vg2 and one on vg1, each driven by a 1 nA ac test current at its
operating point. The results at the five corners are given in the following
table (tt is 1.20 V and 27 C, ss 1.14 V, ff 1.26 V, cold -20 C, hot 85 C, with
the worst resistors and capacitors at ss and the best at ff).

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - Corner
     - k at 0 V
     - k at 0.5 V
     - k at 1.0 V
     - k_err_max
     - VG1 at 0 V
     - VG1 at 1.0 V
   * - law
     - 0.850
     - 0.525
     - 0.200
     - 0.010 max
     -
     -
   * - tt
     - 0.8505
     - 0.5273
     - 0.2016
     - 0.0023
     - 1.108
     - 0.744
   * - ss_cold
     - 0.8480
     - 0.5252
     - 0.2002
     - 0.0020
     - 1.076
     - 0.799
   * - ss_hot
     - 0.8489
     - 0.5279
     - 0.2020
     - 0.0029
     - 1.064
     - 0.739
   * - ff_cold
     - 0.8512
     - 0.5272
     - 0.2017
     - 0.0022
     - 1.144
     - 0.736
   * - ff_hot
     - 0.8556
     - 0.5304
     - 0.2032
     - 0.0056
     - 1.139
     - 0.676

Most of the error is the systematic offset of the servo. Its loop gain falls
to 22 to 32 dB at VCTRL 0, where VG1 sits 60 to 120 mV below VDD and the
output device leaves saturation.

The loop gain of each loop was taken by double injection (voltage and current
probe at one break) at VCTRL 0 and 1.0 V. The servo was broken between vg1 and
vg1r with the four R1 loads and 40 fF on vg1. The unit and VCTRL loops were
broken at the amplifier input, and the centring loop at the amplifier output.
The lowest phase margin over the five corners is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 18 18 20 22

   * - Loop
     - PM at 0 V (deg)
     - PM at 1.0 V (deg)
     - Unity gain (MHz)
     - Gain margin (dB)
   * - servo, vg1
     - 88.9
     - 66.5 (ss_hot)
     - 1.1 to 11
     - 10.7 or more
   * - unit current, u
     - 71.9
     - 71.8 (ff_cold)
     - 16 to 27
     - 6.2 or more
   * - VCTRL, q3
     - 83.7
     - 67.0 (ff_hot)
     - 5.9 to 11.5
     - 6.4 or more
   * - centring, m
     - 71.8
     - 68.9 (ff_cold)
     - 6.9 to 12.2
     - 14.4 or more

At tt the servo has 90.6 deg at VCTRL 0 (1.24 MHz) and 72.0 deg at 1.0 V
(8.8 MHz).

The wake-up was simulated at tt with en rising at 100 ns through 500 Ohm with
200 ps edges. The time from the en edge until VG1 stays within 5 mV of its
final value (about 0.01 in k) is 970 ns at VCTRL 0 and 260 ns at VCTRL 1.0 V.
The final values match the operating point to 0.2 mV, so the circuit starts in
the intended state.

5. Limitations
--------------

The wake-up does not meet the 100 ns budget. The bias and the three inner
loops settle in 150 to 200 ns. The servo first drives VG1 to VDD while R1 is
still off, and at VCTRL 0 it recovers slowly because its loop gain near the
rail is low. A wider servo stage (8 uA tail) settled in 500 ns but raised
k_err_max to 0.012 at ff_hot and was not kept.

The lower clamp of k is not built. Above VCTRL 1.0 V k keeps falling, to 0.152
at 1.077 V, 0.137 at 1.1 V and 0.072 at 1.2 V (tt), and reaches 0 near
1.31 V. The upper clamp at 0.90 is not reached for VCTRL at or above 0 V.
Moving the intercept of the xmps current to 1.077 V would give the clamp, but
it leaves xmps with 0.08 uA at VCTRL 1.0 V and the VCTRL loop without margin.

VCTRL is a resistive input and not a gate input. A gate input must force
VCTRL onto a resistor node, and at 1.0 V on a 1.14 V supply its PMOS driver
has 0.14 V and cannot be copied to better than a few percent.

No mismatch run was made. The offsets of the servo, the centring loop and the
two VR loops, and the ratio of the PMOS copies, will move k under mismatch.

6. Testbench
------------

``bench/mapper.sp`` feeds VR from a 0.28 V source, ib from a 10 uA sink, en
from VDD and VCTRL through 10 kOhm from a source stepped to 0, 0.5 and 1.0 V.
It ties vg1r to vg1 and loads vg1 with four xres cells and 40 fF. It prints
k_vctrl0, k_vctrl0p5, k_vctrl1, k_err_max (largest deviation from the law),
vg1_vctrl0_v, vg1_vctrl1_v and idd_ua (at VCTRL 0.5 V).
