Duilex wake-up
==============

1. Design
---------

When EN rises, the bias block brings up its mirrors, the bandgap reference
and the VR buffer, and every loop downstream of VR starts from there: the
x common-mode loop, the two replica servos and the copy reference loop of
each pre-VGA half, and the mapper's unit, VCTRL, centring and ratio servos. The
tone at the output is within 1 dB of its final gain once the last of these
loops has settled and the signal path (about 20 ns) has followed.

A node is settled when its error is worth less than 0.2 dB of gain. At
VCTRL 0 a move of 5 mV on vg1 moves k by about 0.010 and the gain by about
0.7 dB, so vg1 must come within 1.5 mV. The budget of each node is given
in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Node
     - Tolerance
     - Budget after the EN edge
   * - VR, the bias sinks, xcm
     - 2 mV (VR), 1.5 mV (xcm)
     - 40 ns
   * - mapper output vg1
     - 1.5 mV
     - 110 ns
   * - pre-VGA servo gates vshn and vshp
     - 1.5 mV
     - 110 ns
   * - tone within 1 dB, worst phase
     - 1 dB
     - 150 ns

2. Benches
----------

The wake-up is read on the envelope of the tone at the output. Each wake deck
runs every control twice, with the tone at the run's phase and 90 deg later,
and the post reads sqrt(y0^2 + y90^2) of the differential output pair, each
less its settled offset, on a grid of 0.5 ns. The final amplitude is the
envelope's mean over the last five periods of the record, and the figure is
the last instant at which the envelope lies outside 1 dB of it, counted from
the 50 % point of EN. A run at 0 deg and a run at 45 deg cover four phases of
the tone against the edge. The benches are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - Run
     - Row
   * - wake
     - EN edge from a long disable, VCTRL 0 and 1.0 V, 1.3 us each
     - wake_up and wake_margin (0 and 90 deg), wake_up_45 and
       wake_margin_45 (45 and 135 deg)
   * - wake_mid
     - EN edge from a long disable, VCTRL 0.5 V and VDD, 1.3 us each
     - wake_up_mid and wake_margin_mid (0 and 90 deg), wake_up_mid_45 and
       wake_margin_mid_45 (45 and 135 deg)
   * - wake_again
     - enabled from the start, EN low from 300 to 320 ns and from 900 to
       1000 ns, each return read up to 10 ns before the next fall, one
       control a run (VCTRL 0 and 1.0 V), 2.0 us each
     - wake_up_again and wake_margin_again (two controls, four phases)
   * - wakenodes
     - no tone, the node levels after the EN edge
     - none, ``make wake-timeline``

The two records of a pair must lie 90 +- 10 deg apart in the final window,
and a return that is not within 1 dB over the 50 ns before EN falls again is
an error.

3. Node timeline
----------------

The next table gives the settling time of each node after the 50% point
of EN at the slow corners, from ``make wake-timeline`` (bench wakenodes)
on commit 4adcf1a, with the pre-VGA still a schematic and the attenuator
extracted, before the flat stage. vshn and vshp are the P half's servo gates (the
N half's read the same), and the x and na levels (xp, oap) are given for
reference with a 2 mV tolerance.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 12 12 12 12

   * - Corner, VCTRL
     - vr
     - xcm
     - vg1
     - vshn
     - vshp
     - xp
     - oap
   * - ss_cold, 0
     - 32.8
     - 125.9
     - 212.9
     - 90.6
     - 91.6
     - 106.9
     - 137.4
   * - ss_cold, 0.5 V
     - 32.8
     - 167.5
     - 205.5
     - 90.6
     - 91.6
     - 33.2
     - 129.5
   * - ss_cold, 1.0 V
     - 32.8
     - 154.1
     - 206.1
     - 91.1
     - 91.6
     - 33.2
     - 158.6
   * - ss_hot, 0
     - 33.7
     - 122.5
     - 228.5
     - 90.0
     - 81.5
     - 102.5
     - 120.0
   * - ss_hot, 0.5 V
     - 33.7
     - 173.0
     - 276.5
     - 90.0
     - 81.5
     - 34.7
     - 120.5
   * - ss_hot, 1.0 V
     - 33.9
     - 34.9
     - 270.8
     - 89.8
     - 81.8
     - 34.9
     - 133.3

All times are in ns, on the circuit of that commit. The mapper output vg1
was outside its 110 ns budget, and xcm and the copy outputs followed it,
because R1 is open until vg1 passes vr + VTH. The timeline has not been
rerun on the current mapper, whose servo start is described in the document
"Duilex control mapper", section 1. The tone's figures on the current
circuit are given in the datasheet, section 8.
