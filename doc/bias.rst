Bias block
==========

1. Design
---------

The bias block turns the 20 uA IBIAS current into every bias current of the
macro, sets the VR reference and holds the mean of the two pre-VGA x nodes at
VR. It is a single subcircuit, ``bias`` in ``spice/bias.spice``.

IBIAS enters a cascoded NMOS diode through an NMOS switch whose gate is ena.
The five 10 uA sinks, the PMOS bias line and the VR sinks are copies of that
diode. The sinks are cascoded, so their main devices see the diode's VDS and
not the VDD - 0.6 V left by the PMOS diodes of the other blocks.

VR is taken from a divider of 30 equal rppd units (7 of them below the tap),
so it is 7/30 of VDD and does not depend on the resistor corner. A two-stage
amplifier compares the tap with vrs and drives a flipped voltage follower,
whose local loop holds the output impedance low. The level above ties vrs to
vr, and the port is kept separate so that a testbench can open the loop.

The common-mode loop senses the mean of xp and xn with a PMOS pair whose one
side holds two devices with gates on xp and xn and whose other side holds two
devices with gates on vr. Its output xcm drives the x sink of each pre-VGA
half, so that a rise of x raises xcm. A 0.15 pF cap_cmim on xcm sets its
crossover.

EN passes through two inverters to ena, which drives the en ports of the other
blocks (200 fF in all) and the block's own switches. While en is low every
gate is held at its off rail and only leakage flows, the IBIAS pin included.

2. Pins
-------

The pins of the block are listed in the following table.

========= ========= ==========================================================
Pin       Direction Function
========= ========= ==========================================================
vdd, vss  supply    1.14 to 1.26 V
ibias     input     20 uA into the pin, floats to the source supply when off
en        input     CMOS level, high enables
ena       output    buffered en for the other blocks
vr        output    VR reference, 0.278 V at tt
vrs       input     feedback input of the VR amplifier, tied to vr above
ib_pp     output    10 uA sink, pre-VGA P half
ib_pn     output    10 uA sink, pre-VGA N half
ib_op     output    10 uA sink, OTA P half
ib_on     output    10 uA sink, OTA N half
ib_map    output    10 uA sink, mapper
xp, xn    input     x nodes of the two pre-VGA halves (gates only)
xcm       output    gate of the x sinks, held at vss when off
========= ========= ==========================================================

3. Supply current
-----------------

The supply current counts everything that flows from vdd through the block.
IBIAS comes from its own source, and the five sinks draw their 50 uA through
the PMOS diodes of the other blocks, so neither is counted. The table gives
the design split at tt.

=========================== ==========
Branch                      Current
=========================== ==========
PMOS bias line              5 uA
cascode gate                2.5 uA
VR divider                  2.5 uA
VR amplifier, both stages   20 uA
flipped follower            80 uA
common-mode loop            10 uA
total                       120 uA
=========================== ==========

The testbench reads 122 uA at tt, because the bench mirror delivers 20.6 uA
rather than 20 uA. The budget is 130 uA.

4. VR reference
---------------

VR follows VDD at 0.232 VDD, which is 7/30 less about 0.5% lost in the
divider switch and the amplifier offset. It therefore reads 0.264 V at
1.14 V and 0.293 V at 1.26 V, inside the accepted 0.25 to 0.31 V at every
corner. From the divider ratio, a slow change of 10 mV on VDD moves VR by
2.3 mV. Supply rejection was not simulated.

The output impedance of vr was simulated as the voltage of vr for 1 uA of AC
current into it, with the testbench loads. The table gives its magnitude.

========= ======== ========= ========= ========= ================
Corner    1 MHz    10 MHz    30 MHz    50 MHz    peak
========= ======== ========= ========= ========= ================
tt        1.6 Ohm  15.8 Ohm  51 Ohm    90 Ohm    1.6 kOhm, 450 MHz
ss_cold   1.6 Ohm  16.1 Ohm  47 Ohm    79 Ohm    1.7 kOhm, 450 MHz
ss_hot    2.7 Ohm  27.3 Ohm  81 Ohm    137 Ohm   1.7 kOhm, 400 MHz
ff_cold   0.9 Ohm  9.0 Ohm   31 Ohm    58 Ohm    1.6 kOhm
ff_hot    1.5 Ohm  15.4 Ohm  55 Ohm    105 Ohm   1.6 kOhm, 450 MHz
========= ======== ========= ========= ========= ================

The impedance is below 100 Ohm up to 30 MHz at every corner and rises like an
inductance above that. Its peak near 0.4 GHz cannot be lowered with a
decoupling cap, because 0.5 pF on vr cut the margin of the follower loop to
28 deg. Steps of +20 uA and -20 uA into vr with 1 ns edges move VR by at most
+14 mV and -24 mV (ss_hot) and leave less than 5 uV of static error.

The sinks on vr leave about 60 uA for current flowing into the node before
the follower PMOS cuts off. This follows from the sizing and was simulated
only up to 20 uA.

5. x common-mode loop
---------------------

The loop holds the mean of xp and xn within 1.1 mV of VR at every corner in
the testbench plant (2 kOhm from each x to vr). Its DC loop gain is only 15 to
32 dB, because the plant gain gm R1 of the x sink is below 1, so the residue
is mostly the amplifier's systematic offset, which the load sizing trims. Each
sense gate adds about 7 fF to its x node (100 MHz, tt).

6. Loop stability
-----------------

Phase margins were measured in the block testbench with the loop opened by a
1 MH inductor and a 1 F injection cap, the VR loop at vrs and the common-mode
loop at xcm. The plant gate cap was repeated on the block side of the xcm
opening. The follower's own loop was opened in a copy of the subcircuit at the
gate of its PMOS. The table gives the margins with R1 = 2 kOhm, and 6 kOhm for
the common-mode loop, where its crossover is highest.

========= ================= ================= ======================
Corner    VR loop           follower loop     common-mode, 6 kOhm
========= ================= ================= ======================
tt        89 deg, 37 MHz    80 deg, 0.86 GHz  67 deg, 43 MHz
ss_cold   96 deg, 36 MHz    84 deg, 0.91 GHz  65 deg, 49 MHz
ss_hot    88 deg, 28 MHz    82 deg, 0.73 GHz  69 deg, 32 MHz
ff_cold   90 deg, 49 MHz    79 deg, 0.97 GHz  65 deg, 55 MHz
ff_hot    82 deg, 38 MHz    77 deg, 0.82 GHz  69 deg, 35 MHz
========= ================= ================= ======================

At 1.3 kOhm the common-mode margin is 88 to 93 deg with a crossover of 8 to
15 MHz. A 30 fF plant cap on each x at 6 kOhm lowers the common-mode margin to
62.7 deg (ss_cold), the lowest value found.

The follower margin falls as capacitance is added on vr. With 100 fF more than
the testbench it is 47 to 57 deg, and with 200 fF more 28 to 40 deg. In the
top-level loop testbench (all blocks, Tian's double injection) the follower
loop keeps 73 to 98 deg, the VR loop 67 to 87 deg and the common-mode loop
64 to 90 deg over the five corners at VCTRL 0 and 1.0 V.

7. Enable and wake-up
---------------------

The wake-up time runs from the 50% point of the EN edge until vr and xcm stay
within 1% of their settled values. It is 42 to 54 ns over the corners with the
testbench plant, and at most 71 ns (ss_hot) with R1 = 1.3 kOhm, where the
common-mode loop is slowest. Leakage with en low is below 0.05 uA except at
ff_hot, where it is 0.63 uA.

8. Testbench
------------

``bench/bias.sp`` feeds IBIAS from a PMOS mirror on its own supply, loads each
sink with a PMOS diode W = 4 um, L = 0.5 um and a small pull-up, and models each
x node with its input current source, an NMOS sink W = 4 um, L = 1 um on xcm,
a 2 kOhm rppd to vr and 5 fF. Each x source carries twice the current of its
ib sink, as the pre-VGA input stage does. EN comes through 500 Ohm with 200 ps
edges, rises at 100 ns and falls at 1.1 us. The loads and plants run from a
separate supply, so that the vdd source carries the block alone.

The figures printed by the testbench are listed in the next table.

============= ============================================================
Figure        Definition
============= ============================================================
vr_v          VR, settled at 1.05 us
xcm_v         xcm, settled
x_err_mv      mean of xp and xn less VR
ib_ua         mean of the five sink currents
ib_min_ua     smallest sink current
ib_max_ua     largest sink current
idd_on_ua     current from vdd, enabled and settled
idd_off_ua    larger of the vdd and vss currents with en low
t_wake_ns     EN edge to vr and xcm within 1% of their settled values
vr_zout_ohm   impedance of vr at 10 MHz, enabled
============= ============================================================

The results at the five corners are given in the following table.

============= ========= ========= ========= ========= =========
Figure        tt        ss_cold   ss_hot    ff_cold   ff_hot
============= ========= ========= ========= ========= =========
vr_v          0.2785    0.2644    0.2643    0.2927    0.2926
xcm_v         0.418     0.472     0.452     0.384     0.364
x_err_mv      -0.07     0.70      0.10      -0.25     -1.01
ib_ua         10.36     10.13     10.19     10.57     10.58
idd_on_ua     122.4     113.2     118.2     127.9     131.5
idd_off_ua    0.017     0.002     0.041     0.010     0.630
t_wake_ns     47.6      45.1      53.5      42.0      53.8
vr_zout_ohm   15.8      16.1      27.3      9.0       15.4
============= ========= ========= ========= ========= =========

The sink currents follow IBIAS, which the bench mirror sets 1 to 6% above
20 uA. ib_min_ua and ib_max_ua equal ib_ua without mismatch.

9. Mismatch
-----------

Ten fixed-seed samples were run at tt with the kit's mismatch models
(``mos_tt_mismatch``, ``res_typ_mismatch``). The table gives the spread.

============================== ========================================
Quantity                       Result over 10 samples
============================== ========================================
VR                             0.270 to 0.283 V, sigma 4.2 mV
mean x less VR                 -1.9 to 4.2 mV, sigma 1.8 mV
sink current                   9.9 to 11.1 uA, sigma 0.26 uA
spread of the five sinks       2.8% on average, 5.4% at most
current from vdd               117 to 128 uA
============================== ========================================

10. Limits
----------

The following points are known and left open.

* The impedance of vr exceeds 100 Ohm above 35 to 70 MHz, depending on the
  corner, and peaks at about 1.6 kOhm near 0.4 GHz.
* The follower loop loses margin with capacitance on vr, and a load above
  about 150 fF more than the testbench's needs a new compensation.
* The common-mode offset (sigma 1.8 mV) is set by the sense pair. Pair devices
  of W = 4 um lowered it to about 1.2 mV in a trial of 10 samples, but
  doubled the load on each x to 12.5 fF.
* The supply current at ff_hot is 131.5 uA, just above the 130 uA budget,
  which is set at tt.
