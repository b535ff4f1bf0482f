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
battery bypass capacitors. Section 4 gives the breakdown of the later
circuits at ss_hot and ff_cold.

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

4. Flatness
-----------

A second stage doubles every dB of droop and peaking, so the ac bench also
reads the shape of the response against the gain at 1 MHz. At maximum gain
it gives the drop at 50 MHz and at 150 MHz and the largest rise above the
1 MHz gain, and at VCTRL 0 the largest rise. The limits are given in the
next table.

.. list-table::
   :header-rows: 1
   :widths: 25 35 20

   * - Row
     - Figure of the ac bench
     - Limit (dB)
   * - flat_loss_50
     - loss_50mhz_db, maximum gain
     - at most 0.5
   * - flat_loss_150
     - loss_150mhz_db, maximum gain
     - at most 1.3
   * - flat_peak_max
     - peak_max_db, maximum gain
     - at most 1.0
   * - flat_peak_min
     - peak_min_db, VCTRL 0
     - at most 3.0

The shelf from a few MHz up came from three bias lines that the signal
reaches through gate-drain capacitance: ib of the pre-VGA, through the
follower source xmfs, which then moves the input source xmcs, and nbias
and ib of the OTA, through the na and nb sinks and the tail sources. The
peaking at VCTRL 0 came from the OTA's output mirrors, which take d1
through two stages and d2 through one, so that the common-mode current of
the output copies leaked to out near 700 MHz. The analysis and every
attempt are in the failure note Flatness of one stage.

Two candidates were kept. The pre-VGA candidate (commit 04c2e08) enlarges
the ib kick capacitor xckib from 11.5 um to 24 um square and changes
nothing else. The attenuator candidate (commit 668d030) adds to it two NMOS
gate capacitors in the OTA, which hold nbias and ib and are returned to en
and enb so that they kick each line toward its level at the EN edge, a
load xmd2 on d2, and a local enable inverter four times larger. The
attenuator is drawn, and the cell grows from 1430.9 to 2025.7 um2.

The four figures at every corner, from ``signoff sim signoff/duilex.toml
ac`` with the attenuator extracted, are given in the next table for the
circuit of commit f1ab54c and for both candidates. Each cell gives
loss_50mhz_db, loss_150mhz_db, peak_max_db and peak_min_db.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Corner
     - f1ab54c
     - pre-VGA candidate
     - attenuator candidate
   * - tt
     - 0.49, 1.45, 0.05, 3.74
     - 0.36, 1.22, 0.02, 3.80
     - 0.23, 0.65, 0.01, 0.82
   * - ss_cold
     - 0.10, 1.18, 0.23, 4.52
     - -0.01, 0.92, 0.21, 4.59
     - -0.04, 0.45, 0.12, 1.67
   * - ss_hot
     - 0.91, 2.00, 0.04, 4.97
     - 0.72, 1.77, 0.02, 4.99
     - 0.28, 0.90, 0.00, 2.01
   * - ff_cold
     - 0.39, 1.26, 0.01, 2.66
     - 0.31, 1.04, 0.00, 2.73
     - 0.28, 0.62, 0.00, 0.02
   * - ff_hot
     - 0.94, 1.81, 0.00, 3.16
     - 0.78, 1.61, 0.00, 3.20
     - 0.47, 0.87, 0.00, 0.16

The pre-VGA candidate alone meets flat_peak_max everywhere and the loss
rows only at ss_cold and ff_cold. The attenuator candidate meets all four
rows at every corner. The node-by-node drop at ss_hot from the acnodes
bench is given in the next table, as the drop at 50 MHz and at 150 MHz in
dB.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Node
     - f1ab54c
     - pre-VGA candidate
     - attenuator candidate
   * - x
     - 0.21, 0.38
     - 0.11, 0.28
     - 0.11, 0.28
   * - s
     - 0.37, 0.82
     - 0.21, 0.60
     - 0.21, 0.60
   * - gn
     - 0.32, 0.76
     - 0.16, 0.54
     - 0.16, 0.55
   * - gp
     - 0.07, 0.40
     - -0.15, 0.17
     - -0.15, 0.18
   * - na
     - 0.94, 2.04
     - 0.75, 1.81
     - 0.30, 0.78
   * - nb
     - 0.95, 2.08
     - 0.76, 1.85
     - 0.30, 0.80
   * - output current
     - 0.91, 2.00
     - 0.72, 1.77
     - 0.28, 0.90

The same at ff_cold is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Node
     - f1ab54c
     - pre-VGA candidate
     - attenuator candidate
   * - x
     - 0.12, 0.20
     - 0.07, 0.11
     - 0.07, 0.11
   * - s
     - 0.22, 0.51
     - 0.14, 0.32
     - 0.14, 0.31
   * - gn
     - 0.25, 0.57
     - 0.19, 0.38
     - 0.19, 0.38
   * - gp
     - 0.22, 0.51
     - 0.12, 0.27
     - 0.12, 0.28
   * - na
     - 0.37, 1.14
     - 0.29, 0.93
     - 0.27, 0.47
   * - nb
     - 0.38, 1.18
     - 0.30, 0.96
     - 0.27, 0.49
   * - output current
     - 0.39, 1.26
     - 0.31, 1.04
     - 0.28, 0.61

The cost of each candidate on the other benches is given in the next
table. The pre-VGA is still a schematic with its 5 fF wire loads, so the
flatness rows must be read again once it is drawn.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - f1ab54c
     - pre-VGA candidate
     - attenuator candidate
   * - supply at tt (mA)
     - 1.1962
     - 1.1962
     - 1.1963
   * - input noise at tt (pA/rtHz)
     - 19.22
     - 18.97
     - 18.92
   * - THD at ss_cold (%)
     - 0.124
     - 0.121
     - 0.112
   * - wake-up at ss_hot (ns)
     - 200
     - 200
     - 200
   * - pre_pole at ss_hot (MHz)
     - 483.5
     - 480.4
     - 480.4
   * - lowest phase margin at ss_cold (deg)
     - 50.2
     - 50.2
     - 50.1
   * - atten_bandwidth at ss_hot (MHz)
     - 759.3
     - 759.3
     - 549.7
