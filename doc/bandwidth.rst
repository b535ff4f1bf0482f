Bandwidth at maximum gain
=========================

1. Design
---------

The -3 dB bandwidth is read at the clamped maximum gain, VCTRL = VDD, where
the mapper holds k at its floor of 0.20. That is the end of the law and the
highest R1 of any setting, so the pre-VGA node x and the attenuator nodes na
and nb are at their slowest there. The floor sits at the end of the law and
not lower, because the bandwidth at ss_hot falls roughly as the gain to the
power -0.65.

The attenuator is simulated as the netlist extracted from its layout in every
whole-circuit bench, so the figures below carry its wiring capacitance
(12.1 fF on na and 11.6 fF on nb, 3.5 fF of it between the two).

2. Node-by-node response
------------------------

The acnodes bench (``make acnodes``, or ``signoff sim signoff/duilex.toml
acnodes --corner ss_hot --samples 0``) takes each node of the signal path
differentially and refers it to the differential pin current. The table gives
the drop from 1 MHz at ss_hot and VCTRL = VDD, from the run on commit e382e5c
with the attenuator extracted.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Node
     - 50 MHz (dB)
     - 100 MHz (dB)
     - 150 MHz (dB)
   * - x, pre-VGA input node
     - 0.24
     - 0.38
     - 0.50
   * - s, follower output
     - 0.41
     - 0.76
     - 1.00
   * - gn, NMOS copy gate
     - 0.70
     - 1.18
     - 1.45
   * - gp, PMOS copy gate
     - 0.49
     - 0.69
     - 0.81
   * - na
     - 1.39
     - 2.19
     - 2.57
   * - nb
     - 1.39
     - 2.20
     - 2.59
   * - output current
     - 1.35
     - 2.16
     - 2.59

The largest single step is from the copy gates to na and nb, about 1 dB by
100 MHz. It holds the copies' drain load and the attenuator pole together.
The attenuator alone, driven as the copies drive it, has its -3 dB point at
481 MHz at ss_hot in that run (atten bench, ``signoff run
signoff/atten.toml``), so the rest of that step is the copies and the gates,
whose droop is spread over x, the follower and the gn battery as before.
The table is from the circuit before the wider OTA pair and the larger
battery bypass capacitors, and was not run again.

3. Attempts
-----------

The following table lists each change that was tried for the bandwidth row,
with the ac bench's figure at ss_hot and VCTRL = VDD.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Circuit
     - Bandwidth at ss_hot (MHz)
     - Run
   * - First circuit, no floor of k, VCTRL = VDD, schematic
     - 85
     - review of the first circuit
   * - Floor of k at 0.20 in the mapper, schematic without the attenuator
       wire loads
     - 190
     - ``signoff sim ... ac``, commit 8a7ba2f
   * - Same, attenuator extracted
     - 185
     - ``signoff sim ... ac``, commit 59ecb42
   * - OTA output mirrors of gain 3 (0 dB inside the law at ss_cold),
       L 0.3 um, extracted
     - 184
     - ``signoff sim ... ac``, commit cbaef59
   * - Output mirrors at L 0.2 um, extracted
     - 198
     - ``signoff sim ... ac``, commit e382e5c
   * - OTA pair 48 um a side at gm/ID 20, extracted
     - 214
     - ``signoff sim ... ac`` on the working tree before commit d793f80
   * - Longer battery sinks and 20 um square battery bypass capacitors in
       the pre-VGA, extracted
     - 241
     - CI run of commit eb50c94

The floor alone brought the bandwidth above the 180 MHz that the plan gives
for ss_hot on the schematic, so no stage of the pre-VGA was widened. The
figures of the final sign-off run are in the README.
