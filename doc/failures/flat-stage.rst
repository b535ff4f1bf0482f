Flatness of one stage
=====================

1. Failure
----------

At maximum gain (VCTRL = VDD) one stage must be at most 0.5 dB down at 50 MHz
and 1.3 dB down at 150 MHz from its gain at 1 MHz, with at most 1 dB of
peaking, and at VCTRL 0 it may peak by at most 3 dB (rows flat_loss_50,
flat_loss_150, flat_peak_max and flat_peak_min on the ac bench). The circuit
of commit f1ab54c gave the figures in the next table.

========= ============ ============= ============ ============
Corner    loss_50mhz   loss_150mhz   peak_max     peak_min
          (dB)         (dB)          (dB)         (dB)
========= ============ ============= ============ ============
tt        0.49         1.45          0.05         3.74
ss_cold   0.10         1.18          0.23         4.52
ss_hot    0.91         2.00          0.04         4.97
ff_cold   0.39         1.26          0.01         2.66
ff_hot    0.94         1.81          0.00         3.16
========= ============ ============= ============ ============

2. Cause
--------

The shelf is not a pole of the signal path. It comes from three bias lines
that the signal reaches through gate-drain capacitance and that then move
the currents they set. Each line has a pole of a few tens of MHz (a diode's
gm against the gates it feeds), so the disturbance rises from a few MHz and
levels off, which is the shape of the loss.

- Pre-VGA ib. s reaches ib through the gate-drain capacitance of the
  follower source xmfs (and gp through xmpu), and ib moves the current of
  the input source xmcs, which enters x directly. Holding ib still took
  the loss at 50 MHz and ss_hot from 0.91 to 0.54 dB and flattened x.
  Holding the gates of xmcs alone gave 0.69 dB, and removing the injection
  of xmfs alone gave 0.68 dB.
- OTA nbias. na and nb carry the same signal, which reaches nbias through
  the sinks' gate-drain capacitance and moves both sinks.
- OTA ib. The tail follows the common mode of na and nb and reaches ib
  through xmt1 and xmt2, which moves the tail current.

With all three held by 100 pF in a copy of the deck, the stage was 0.16 dB
up at 50 MHz and 0.30 dB down at 150 MHz at ss_hot. The attenuator block
bench alone, driven as the copies drive it, is 0.75 dB down at 50 MHz at
ss_hot, so na and nb, not the pre-VGA chain, set most of the shelf.

The peaking at VCTRL 0 is the output stage of the OTA. out takes d1 through
two mirrors (d1, then p1) and d2 through one, so the common-mode current
of the output copies, which is much larger than their difference at VCTRL 0,
leaks to out near 700 MHz. 20 fF on d2 took the peaking of the
schematic attenuator at ss_hot from 3.65 to 0.17 dB, and 20 fF on p1 raised
it to 4.68 dB. The extracted cell peaks more than the schematic (4.97
against 3.65 dB).

3. Attempts
-----------

Each attempt is given in the order it was made, with loss_50mhz,
loss_150mhz, peak_max and peak_min in dB at ss_hot and ff_cold. Rows marked
(d) were run by ngspice on a copy of the ac deck that signoff wrote, with
the pre-VGA or the extracted attenuator edited in the copy, and the others
by ``signoff sim ... ac``. The wake-up column is the settling of the
pre-VGA servos and of oa at ss_hot in the same kind of copy of the
wakenodes deck, against 90 and 120 ns for the circuit of commit f1ab54c and
a budget of 110 ns for the servos.

.. list-table::
   :header-rows: 1
   :widths: 34 18 18 30

   * - Change
     - ss_hot
     - ff_cold
     - Result
   * - none, commit f1ab54c
     - 0.91, 2.00, 0.04, 4.97
     - 0.39, 1.26, 0.01, 2.66
     - the failure above
   * - xckib (ib to enb) 20, 30 and 45 um square, from 11.5 um (d)
     - 0.77, 1.81, 0.03, 5.01 to 0.60, 1.67, 0.01, 5.01
     - 0.34, 1.09, 0.00, 2.73 to 0.22, 0.92, 0.00, 2.73
     - 30 um slowed the N servo to 128 ns
   * - PMOS gate capacitor from pre-VGA ib to vdd, 6, 10 and 16 um square (d)
     - 0.80, 1.81, 0.03, 5.22 to 0.62, 1.62, 0.01, 5.44
     - 0.34, 1.08, 0.00, 2.98 to 0.22, 0.90, 0.00, 3.22
     - dropped, 10 um left ib too high at the EN edge and slowed the servos
       to 125 ns and oa to 161 ns
   * - 8, 12, 16 and 24 fF on d2 of the extracted attenuator (d)
     - 0.90, 2.05, 0.04, 3.16 to 0.91, 2.19, 0.04, 0.16
     - 0.39, 1.28, 0.01, 0.96 to 0.39, 1.34, 0.01, 0.06
     - peaking answered, 0.05 to 0.2 dB of loss at 150 MHz
   * - capacitors from nbias to vss (0.5 to 2 pF) and from the OTA's ib to
       vdd (1 to 2 pF), 14 fF on d2, with the 10 um PMOS capacitor on the
       pre-VGA ib (d)
     - 0.42, 0.98, 0.00, 2.08 to 0.19, 0.74, 0.00, 2.10
     - 0.30, 0.61, 0.00, 0.15 to 0.22, 0.51, 0.00, 0.17
     - dropped, with 1 pF each (and xckib at 20 um) VR took 235 ns and the
       servos 230 ns
   * - battery bypass capacitors xcn and xcp at 14, 24 and 28 um, with xckib
       at 20 um (d)
     - 1.13, 2.16, 0.00, 4.80; 0.65, 1.71, 0.12, 5.07; 0.58, 1.65, 0.20, 5.10
     - 0.69, 1.58, 0.00, 2.42; 0.19, 0.94, 0.07, 2.82; 0.10, 0.84, 0.15, 2.87
     - dropped, oa took 139 and 169 ns at 24 and 28 um
   * - 1 pF from nbias to en and from the OTA's ib to its enb, which kick
       each line toward its level at the EN edge, 14 fF on d2, xckib at
       20 um (d)
     - 0.37, 1.10, 0.00, 1.53
     - 0.33, 0.72, 0.00, 0.03
     - servos 92 ns, oa 129 ns, but ff_hot 0.55 dB at 50 MHz
   * - xcp alone at 26 um, xckib at 20 um (d)
     - 0.65, 1.71, 0.14, 5.06
     - 0.18, 0.93, 0.09, 2.82
     - dropped, oa 159 ns and 0.37 dB of peaking at ss_cold
   * - PMOS gate capacitor on the pre-VGA ib with a larger kick, xckib at 28
       and 26 um with 8 and 6 um square capacitors (d)
     - 0.65, 1.68, 0.01, 5.29; 0.68, 1.71, 0.01, 5.21
     - 0.25, 0.95, 0.00, 3.06; 0.27, 0.98, 0.00, 2.97
     - dropped, servos 143 and 124 ns
   * - xckib at 20 um, landed as the pre-VGA candidate (commit 70a2c66)
     - 0.77, 1.82, 0.03, 4.99
     - 0.34, 1.09, 0.00, 2.73
     - wake-up unchanged, replaced by the next 24 um
   * - nbias kick alone, ib kick alone, nbias kick with 12 fF on d2 (d)
     - 0.53, 1.35, 0.00, 5.17; 0.71, 1.48, 0.02, 4.46; 0.53, 1.43, 0.00, 2.51
     - 0.39, 0.98, 0.01, 2.80; 0.36, 0.81, 0.00, 2.25; 0.39, 1.02, 0.01, 0.36
     - both lines are needed
   * - both kicks at 1.5 pF, 12 fF on d2 (d)
     - 0.30, 1.02, 0.00, 1.95
     - 0.30, 0.68, 0.00, 0.03
     - dropped, oa 159 ns, and still 0.49 dB at 50 MHz and ff_hot
   * - xmcs alone, and xmcs with xmpu, biased from ib through 50 kOhm with
       0.4 and 0.5 pF, half of it to enb (d)
     - 0.21, 0.93, 0.00, 2.09; 0.22, 0.93, 0.00, 2.11
     - 0.23, 0.60, 0.00, 0.05; 0.23, 0.59, 0.00, 0.06
     - dropped, xcm 142 and 163 ns, servos 122 and 128 ns, oa 157 and 188 ns
   * - the kicks as NMOS gate capacitors, 9 um by 10 um, and the OTA's enb
       inverter at 4 um and 2 um, xckib at 20 um (d)
     - 0.37, 0.97, 0.00, 2.27
     - 0.32, 0.67, 0.00, 0.05
     - ff_hot 0.54 dB at 50 MHz
   * - the same at 12 um by 10 um, xckib at 24 um (d)
     - 0.26, 0.86, 0.00, 2.27
     - 0.27, 0.59, 0.00, 0.06
     - every corner met, servos 103 ns, oa 135 ns
   * - xckib at 24 um, landed as the pre-VGA candidate (commit 04c2e08)
     - 0.72, 1.77, 0.02, 4.99
     - 0.31, 1.04, 0.00, 2.73
     - loss rows and flat_peak_min missed, wake-up unchanged
   * - attenuator candidate drawn (two gate capacitors of 20 um by 6 um,
       xmd2 2 um by 0.5 um, inverter 4 um and 2 um), pre-VGA of commit
       f1ab54c
     - 0.47, 1.13, 0.00, 1.95
     - 0.36, 0.83, 0.00, 0.04
     - ff_hot 0.63 dB at 50 MHz
   * - attenuator candidate drawn, xckib at 24 um (commit 668d030)
     - 0.28, 0.90, 0.00, 2.01
     - 0.28, 0.62, 0.00, 0.02
     - every corner met, the best candidate

4. Best candidate
-----------------

The pre-VGA alone cannot meet the rows. Its own share is the ib line, and
the largest kick capacitor that keeps the N servo within its 110 ns budget
(xckib at 24 um) leaves 0.72 dB at 50 MHz and 4.99 dB of peaking at VCTRL 0
at ss_hot. The rows are met at every corner by the attenuator candidate
with xckib at 24 um, commit 668d030. In the attenuator, nbias and ib are
each held by an NMOS gate capacitor of 20 um by 6 um (about 1.4 pF)
returned to en and to the local enb, xmd2 loads d2, and the local enable
inverter is four times larger to drive the ib capacitor. The cell grows
from 1430.9 to 2025.7 um2, and atten_bandwidth at ss_hot falls from 759.3 to
549.7 MHz against its 400 MHz row. The figures of both candidates at every
corner are in Bandwidth at maximum gain, section 4.

5. With the pre-VGA drawn
-------------------------

With the drawn pre-VGA extracted in place of its schematic, a full
``signoff run`` of the configuration on a clone of commit 33869cc (the
drawn pre-VGA with the P servo capacitors of the fix in the document
"Pre-VGA layout") gave the figures in the next table.

======== =========== ============ =========== ===========
Corner   loss 50 MHz loss 150 MHz peak, max   peak, VCTRL 0
======== =========== ============ =========== ===========
tt       0.43        0.90         0.00        0.03
ss_cold  0.14        0.76         0.00        0.52
ss_hot   0.47        1.19         0.00        0.81
ff_cold  0.48        0.85         0.00        0.00
ff_hot   0.64        1.10         0.00        0.00
======== =========== ============ =========== ===========

flat_loss_50 fails at ff_hot (0.64 against 0.5 dB). Two changes were tried
on the drawn cell with ``signoff sim ... ac``, each with the layout redrawn
and checked by ``signoff run signoff/prevga.toml``. The results are given
in the next table.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
bypass capacitors xcn and xcp turned over, so   ff_hot 0.62, 1.09 dB; ss_hot 0.46, 1.20 dB;
the Metal5 bottom plates sit on s and not on    dropped
the copy gates
xckib 36 um square (24 um before)               ff_hot 0.55, 1.03 dB; the servo gates
                                                settle in 155 and 174 ns at ss_hot
                                                (wakenodes, VCTRL 0), against 116 and
                                                123 ns; dropped
=============================================== ==========================================

The row stays open, with 0.64 dB at ff_hot on the landed circuit. The shelf
on the drawn cell is larger than on the schematic with its 5 fF wire loads,
so the wiring of the ib line beside the signal nets of the pre-VGA is the
next place to look.
