Duilex control mapper
=====================

1. Design
---------

The mapper turns the ground-referred control voltage VCTRL into the gate
voltage VG1 of every R1 transresistor, so that k = R2/R1 follows
k = 0.85 - 0.65 VCTRL/1.0 V down to a floor of 0.20, which holds k at the
end of the law for every VCTRL up to VDD. It drives VG2, the gate of every R2,
to VDD.

The ratio is set on a triode replica of the transresistor cell. One xres cell
with its gate on VG2 carries a current I0 of 15 uA, and one xres cell with its
gate on VG1 carries k I0. A servo amplifier drives VG1 until the two drops are
equal, which makes R2/R1 = k. The drop is about 19 mV at tt and 31 mV at
ss_hot, so the cells stay well inside triode. Both replica cells return to a
node m, and a second loop holds the mean of the R2 cell terminals at VR. Each
replica channel is therefore centred on VR, the same bias as the cells in the
amplifier, and the chord resistance of the replica matches the small-signal
resistance there. A replica with its return on VR and its drop above VR reads
k about 0.009 low at VCTRL 1.0 V, which this centring removes.

VCTRL enters through an on-chip rppd resistor Rv of 0.82 MOhm and an NMOS
switch into a node q3, which a third loop holds at VR. A resistor Rsk from q3
to VSS and a PMOS source xmps complete the node, so xmps carries
Ips = VR/Rsk + (VR - VCTRL)/Rv. Eight times this current feeds the R1
replica, together with a fixed floor source xmfl of VR/R0. The unit current
I0/5 is VR/R0, forced by a fourth loop across a resistor R0 of the same rppd
type. Hence

    k = 0.20 + (8 R0/(5 VR)) Ips
      = 0.20 + (8 R0/5) (1/Rsk + 1/Rv) - 0.65 (VCTRL/1.0 V)(0.28 V/VR)

with Rv/Rsk = 2.57 and R0/Rv = 0.114, which gives 0.85 at VCTRL 0 and puts
Ips at zero at VCTRL 1.0 V. Rv in this expression includes the 10 kOhm VCTRL
source and the switch. The spread of rppd cancels in every term. The slope is
referenced to VR, so it scales with 0.28 V/VR, while k at VCTRL 0 does not
depend on VR.

Ips comes from one PMOS and cannot go negative. Above the end of the law
xmps turns off, the VCTRL loop saturates with q3 above VR, and the R1 replica
carries the floor source alone, so k stays at 0.20 up to VCTRL = VDD. Any
slope that is left there (xmps in weak inversion near the knee) lowers k,
so the gain stays monotonic. The floor source is two 1 um fingers of the
unit source's own geometry.

The bias block sets VR to 0.232 VDD, which is 0.264 V at 1.14 V and 0.293 V
at 1.26 V. Before the floor was built, the testbench gave k at VCTRL 1.0 V of
0.161 at ss_cold and 0.232 at ff_hot with these values of VR, against 0.200
from the law. With the floor, k reaches 0.20 at VCTRL 0.94 V at 1.14 V and
stays there, and at 1.26 V it reaches the floor near 1.05 V, so the law's
slope still misses its 0.01 accuracy at both ends of the supply range. No simple change removes this,
because the 1.0 V in the law is an absolute voltage and the only references
in the macro (VDD and VR) move by 5 percent with the supply. A VR that does
not follow VDD, or a reference current from a bandgap, is needed.

Every current that sets k is a PMOS copy with its drain within 10 mV of VR,
built from 1 um fingers of one length. NMOS copies are kept out of the ratio,
because an sg13_lv_nmos at 0.28 V drain changes its current by 0.5 to 0.9
percent for 10 mV of drain voltage.

The four loops use folded-cascode amplifiers with PMOS inputs near 0.28 V.
In the servo, VCTRL and unit loops the compensation capacitor returns to the
folded node of the amplifier (current-buffer compensation). A plain Miller
capacitor failed on the VCTRL loop, where xmps carries only a fraction of a
microampere near the top of the law and the right-half-plane zero falls
inside the loop. The centring loop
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
     - Control input, 0 to VDD (the law on 0 to 1.0 V). It is a resistive
       input of about 0.82 MOhm to a node at VR, opened by a switch when en
       is low. The pin current is about (VCTRL - VR)/0.82 MOhm, from -0.34
       to +0.88 uA at 1.0 V, and slightly less above the end of the law,
       where q3 rises.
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
adds to Rv, so a source of another resistance moves the slope and the knee by
its difference over 0.82 MOhm (1.2 percent for 0 Ohm).

3. Supply current
-----------------

The current from VDD is given in the next table, simulated at VCTRL 0.5 V and
tt unless stated, on the circuit before the floor of k was built. The floor
raised I0 from 12 to 15 uA and added the 3 uA floor source, and the mapper
then draws 73.9 uA at tt (mapper testbench, commit 8a7ba2f). The branch currents other than the bias line and the total
are from the circuit before the bias line was doubled. The copies of ib with a length other than that of the ib
diode carry 10 to 15 percent above their nominal value.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Branch
     - Current (uA)
   * - ib diode
     - 10
   * - bias for the cascodes and sinks (three branches)
     - 12 (nominal, not simulated)
   * - four amplifier input stages with their folded branches
     - 21.6
   * - servo output stage
     - 6.9
   * - unit current and R2 replica (3 + 12)
     - 15.0
   * - xmps and R1 replica (0.8 + 6.3)
     - 7.1
   * - total
     - 69.5
   * - total over the five corners
     - 64.9 to 74.5

With en low and the ib sink off the mapper draws 1.7 nA from VDD, 56 pA from
vctrl and 3 pA from vr (tt, VCTRL 1.0 V).

4. Simulated performance
------------------------

The mapper testbench measures k on a separate pair of xres cells, one with its
gate on vg2 and one on vg1, each driven by a 1 nA ac test current at its
operating point. The results at the five corners are given in the following
table (tt is 1.20 V and 27 C, ss 1.14 V, ff 1.26 V, cold -20 C, hot 85 C, with
the worst resistors and capacitors at ss and the best at ff), from
``signoff sim signoff/duilex.toml mapper`` on commit 8a7ba2f.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 12 14

   * - Corner
     - k at 0 V
     - k at 0.5 V
     - k at 1.0 V
     - k at VDD
     - k_err_max
     - VG1 at 0 V
     - VG1 at 1.0 V
   * - law
     - 0.850
     - 0.525
     - 0.200
     - 0.200
     - 0.010 max
     -
     -
   * - tt
     - 0.8467
     - 0.5250
     - 0.2040
     - 0.2007
     - 0.0040
     - 1.106
     - 0.745
   * - ss_cold
     - 0.8443
     - 0.5230
     - 0.2021
     - 0.2007
     - 0.0057
     - 1.074
     - 0.800
   * - ss_hot
     - 0.8460
     - 0.5255
     - 0.2051
     - 0.2013
     - 0.0051
     - 1.063
     - 0.741
   * - ff_cold
     - 0.8466
     - 0.5248
     - 0.2039
     - 0.2005
     - 0.0039
     - 1.141
     - 0.737
   * - ff_hot
     - 0.8493
     - 0.5267
     - 0.2084
     - 0.2007
     - 0.0084
     - 1.134
     - 0.680

k at VCTRL 1.0 V lies 0.004 to 0.008 above the floor, because xmps carries a
few nA in weak inversion at the knee, where the VCTRL loop has little gain.
Most of the error is the systematic offset of the servo. Its loop gain falls
to 22 to 32 dB at VCTRL 0, where VG1 sits 60 to 120 mV below VDD and the
output device leaves saturation.

The loop gain of each loop was taken by double injection (voltage and current
probe at one break) at VCTRL 0 and 1.0 V on the circuit before the bias line
was doubled. The servo loop of the present circuit was taken again at the five
corners by voltage injection at vg1r, which draws no current, with a dummy
xres gate on vg1 in place of the replica. The other three loops were not run
again. The servo was broken between vg1 and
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
     - 88.2 (ff_cold)
     - 64.7 (ss_hot)
     - 1.3 to 11
     - not taken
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

At tt the servo has 89.3 deg at VCTRL 0 (1.39 MHz) and 70.8 deg at 1.0 V
(8.7 MHz).

The wake-up is the time from the 50 percent point of the en edge until VG1
stays within 5 mV of its value at 2.5 us, which is about 0.01 in k and 0.8 dB
of gain at VCTRL 0. En rises through 500 Ohm with 200 ps edges. The results
are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26

   * - Corner
     - At VCTRL 0 (ns)
     - At VCTRL 1.0 V (ns)
   * - tt
     - 545
     - 219
   * - ss_cold
     - 618
     - 288
   * - ss_hot
     - 540
     - 230
   * - ff_cold
     - 516
     - 211
   * - ff_hot
     - 504
     - 190

These are from the circuit with the floor of k (commit 8a7ba2f). Before the
floor, with I0 at 12 uA, they were 687 and 238 ns at tt, and before the bias
line was doubled 976 and 260 ns.

5. Limitations
--------------

The wake-up does not meet the 100 ns budget. The whole-circuit wake
testbench of the last CI run (commit 67ff28d) reads 550 ns at VCTRL 0 and
200 ns at VCTRL 1.0 V at tt, 650 and 300 ns at ss_cold, and 450 and 200 ns at
ff_cold. On the first circuit it read 700 and 250 ns at tt. Three causes were
found.

- The servo is slow at VCTRL 0. A change of VG1 moves a1 by only 0.035 times
  as much at k = 0.85, and the output device is in triode with VG1 64 to
  116 mV below VDD, so the loop gain is 25 dB and the unity-gain frequency
  1.3 to 1.6 MHz, a time constant of about 110 ns.
- The servo winds up. While the centring and VCTRL loops settle, up to
  180 ns after the en edge, a1 and a2 differ by tens of mV and the servo
  drives VG1 to within 20 mV of VDD. From there it returns at about
  0.1 V/us, because so1 must move 0.2 V on a small error.
- The three inner loops settle 160 to 200 ns after the en edge.

Doubling the bias line, which settles vbn, vcn and vcp in 25 ns instead of
60 to 120 ns, is the only change kept. The following changes were simulated
on the block testbench at tt, unless stated, and not kept. Wake-up times are
given at VCTRL 0 and 1.0 V.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Change
     - Result
   * - servo capacitor 4 um by 4 um instead of 8 um by 8 um
     - servo PM 27.6 deg at VCTRL 1.0 V
   * - servo capacitor 12 um by 12 um
     - 240 and 341 ns at tt, 490 to 715 ns at VCTRL 0 at the other corners
   * - output device 4 um by 0.5 um
     - k_err_max 0.015
   * - servo tail from copies of the k I0 source
     - k_err_max 0.031
   * - vg1 preset to VDD while en is low
     - 1002 and 284 ns
   * - vg1 preset to VDD and so1 to VSS while en is low
     - 1525 and 453 ns
   * - NMOS clamp from vdd to so1 with its gate on vg1
     - 217 ns at VCTRL 0, but k at VCTRL 0 falls to 0.754

A fix needs a servo whose loop gain does not collapse at k = 0.85 (for
example a servo gm that scales with k while its offset is held), an
anti-windup that draws no current in operation at every corner, and inner
loops that settle within about 50 ns.

The floor of k is built as in section 1. The upper clamp at 0.90 is not
reached for VCTRL at or above 0 V.

VCTRL is a resistive input and not a gate input. A gate input must force
VCTRL onto a resistor node, and at 1.0 V on a 1.14 V supply its PMOS driver
has 0.14 V and cannot be copied to better than a few percent.

Under mismatch the servo's offset and the spread of xmps move k at VCTRL 0
over 0.67 to 1.01 in 20 samples at tt, which sets the worst gain range under
mismatch (doc/mismatch.rst).

6. Testbench
------------

``bench/mapper.sp`` feeds VR from a 0.28 V source, ib from a 10 uA sink, en
from VDD and VCTRL through 10 kOhm from a source stepped to 0, 0.5 and 1.0 V.
It ties vg1r to vg1 and loads vg1 with four xres cells and 40 fF, and then
takes k again at VCTRL 1.1 V and VDD. En comes
from a pulse through 500 Ohm, which holds it at VDD for the operating points.
The testbench prints the figures in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - k_vctrl0, k_vctrl0p5, k_vctrl1
     - k at VCTRL 0, 0.5 and 1.0 V
   * - k_err_max
     - largest deviation from the law at those three points
   * - k_vctrl1p1, k_vctrl_vdd
     - k at VCTRL 1.1 V and VDD, on the floor
   * - k_clamp_err
     - largest deviation from 0.20 at those two points
   * - k_tail_rise
     - k at VDD less k at 1.0 V, negative when the tail lowers k
   * - vg1_vctrl0_v, vg1_vctrl1_v
     - VG1 at VCTRL 0 and 1.0 V
   * - idd_ua
     - current from VDD at VCTRL 0.5 V
   * - t_wake_vctrl0_ns, t_wake_vctrl1_ns
     - wake-up of VG1 at VCTRL 0 and 1.0 V, -1 if not measured
