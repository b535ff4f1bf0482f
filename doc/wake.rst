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

The wake-up is read on the tone at the output at four phases of the tone
against EN (0, 45, 90 and 135 deg), because a reading of half-period peaks
depends on where the tone is at the edge. Each wake deck runs its controls at
the run's phase and again 90 deg later, so a run at 0 deg and a run at
45 deg cover the four phases. Every control setting and a re-enable are
covered, and no run holds more than four transients of 1.3 to 1.8 us at a
1 ns step, so that no run is longer than 120 s. The benches are listed in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Bench
     - Run
     - Row
   * - wake
     - EN edge from a long disable, VCTRL 0 and 1.0 V, 1.3 us each
     - wake_up and wake_margin (0 and 90 deg), wake_margin_45 (45 and
       135 deg)
   * - wake_mid
     - EN edge from a long disable, VCTRL 0.5 V and VDD, 1.3 us each
     - wake_margin_mid (0 and 90 deg), wake_margin_mid_45 (45 and 135 deg)
   * - wake_again
     - EN low for 100 ns after 400 ns enabled, then high again, one
       control a run (VCTRL 0 and 1.0 V), 1.8 us each
     - wake_margin_again (two controls, four phases)
   * - wakenodes
     - no tone, the node levels after the EN edge
     - none, ``make wake-timeline``

Each settled amplitude is the mean of the half-period peaks over the last
half microsecond of the record, and each figure is the start of the first
half period from which every peak lies within 1 dB of it, so the figures
step by 50 ns. Against the earlier 2.7 us records at a 0.5 ns step, the
half-period peaks from 150 ns after EN on moved by 0.02 dB at most (wake
bench, ss_hot, 45 deg).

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

All times are in ns. VR and both servo gates of each pre-VGA half are within
their budgets at both corners: VR in 33 to 34 ns, vshn and vshp in 82 to
92 ns. The mapper output vg1 (205 to 277 ns) is outside its 110 ns budget,
and xcm (35 to 173 ns against 40 ns) and the copy outputs follow it, because
R1 is open until vg1 passes vr + VTH. The tone's settling follows vg1, so the wake-up at
the worst phase stays at 200 ns at ss_cold and ss_hot, and the rows
wake_margin, wake_margin_mid and wake_margin_again stand in
``signoff/pending`` with their figures. The changes that brought VR and the
servos into their budgets, and the mapper reworks tried for vg1, are
recorded in the failure notes "VR and the pre-VGA servos settle late after
EN" and "Mapper matching against its wake-up".

With the flat stage and the drawn pre-VGA extracted, one wakenodes run at
ss_hot and VCTRL 0 on the circuit that landed (the P servo capacitors of
the document "Pre-VGA layout", section 5) gave VR at 34.0 ns, vshp at
126.2 ns, vshn at 133.7 ns and vg1 at 227.7 ns, so the servo gates are now
over their 110 ns budget as well. The other corners and controls were not
rerun.
