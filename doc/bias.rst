Bias block
==========

1. Design
---------

The bias block turns the 20 uA IBIAS current into every bias current of the
macro, sets the VR reference and holds the mean of the two pre-VGA x nodes at
VR. It is the subcircuit ``bias`` in ``spice/bias.spice``, and it holds the
reference as a leaf block of its own, ``bandgap`` in ``spice/bandgap.spice``.

IBIAS enters through a PMOS switch whose gate is enb and drops 0.22 V in an
rppd resistor ahead of a cascoded NMOS diode. The drop sets the cascode gate
ncas, so the cascode line needs no bias branch and is up as soon as IBIAS
flows. The five 10 uA sinks, the PMOS bias line, the VR sinks and the bandgap
amplifier are copies of that diode. The sinks are cascoded, so their main
devices see the diode's VDS and not the VDD - 0.6 V left by the PMOS diodes of
the other blocks.

The bandgap is a PTAT core and an output network. Its amplifier holds the two
core nodes equal, so that a 1:8 pair of pnpMPA diodes sets VT ln 8/R0, 1.5 uA
at 27 C, in both core branches. Two PMOS copies feed the output, where

    vref = (I3 + VEB3/R3b)(R3a || R3b)

adds the base-emitter voltage of a third pnpMPA to the PTAT copy in the ratio
that cancels its drift. vref is set by ratios of rppd alone, so the resistor
corner cancels. The core has no resistor to ground, which keeps its nodes
fast and leaves zero current as its only false state. A copy of the core
current races a 0.7 uA sink, and while it is below that sink a 1.2 uA pull
on the amplifier output starts the core.

A two-stage amplifier compares vref with vrs and drives a flipped voltage
follower, whose local loop holds the output impedance low. The level above
ties vrs to vr, and the port is kept separate so that a testbench can open the
loop. The follower carries 15 uA in its NMOS and 45 uA in its PMOS, and its
60 uA of sinks leave 45 uA for current flowing into vr. At the EN edge a wake
sink adds about 120 uA on vr, which fades within 35 to 70 ns, because the
pre-VGA copies can push up to 100 uA into vr before their gate batteries have
settled (ff_hot). The sink's gate is lifted by ena through a capacitor and
discharged by an rppd resistor (50 ns), and it is cleared while EN is low.

The common-mode loop senses the mean of xp and xn with a PMOS pair whose one
side holds two devices with gates on xp and xn and whose other side holds two
devices with gates on vr. Its output xcm drives the x sink of each pre-VGA
half, so that a rise of x raises xcm. A 0.15 pF cap_cmim on xcm sets its
crossover, and a third of it returns to ena.

EN passes through two inverters to ena, which drives the en ports of the other
blocks (200 fF in all) and the block's own switches. While en is low every
gate is held at its off rail and only leakage flows, the IBIAS pin included.
At the EN edge capacitors from ena and from a third inverter output lift
nbias, pbias and xcm and, in the bandgap, the core nodes and the amplifier
output toward their operating levels. Charged by the bias currents alone
these lines took 15 to 20 ns, and the landed block took 42 to 54 ns to settle.

2. Pins
-------

The pins of the block are listed in the following table.

========= ========= ==========================================================
Pin       Direction Function
========= ========= ==========================================================
vdd, vss  supply    1.14 to 1.26 V
ibias     input     20 uA into the pin at 0.65 V (0.71 V at ss_cold), floats
                    to the source supply when off
en        input     CMOS level, high enables
ena       output    buffered en for the other blocks
vr        output    VR reference, 0.280 V at every corner
vrs       input     feedback input of the VR amplifier, tied to vr above
ib_pp     output    10 uA sink, pre-VGA P half
ib_pn     output    10 uA sink, pre-VGA N half
ib_op     output    10 uA sink, OTA P half
ib_on     output    10 uA sink, OTA N half
ib_map    output    10 uA sink, mapper
xp, xn    input     x nodes of the two pre-VGA halves (gates only)
xcm       output    gate of the x sinks, held at vss when off
========= ========= ==========================================================

The IBIAS pin sits 0.25 V higher than with the former diode input (0.40 V at
tt), because the cascode drop is taken from IBIAS. In the whole-circuit bench
the IBIAS mirror then delivers 1.4% less current.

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
bandgap core and output     7.5 uA
bandgap amplifier           5 uA
bandgap start-up            0.7 uA
VR amplifier, both stages   20 uA
flipped follower            60 uA
common-mode loop            10 uA
total                       108 uA
=========================== ==========

The testbench reads 105.5 uA at tt, 16.9 uA less than the 122.4 uA of the
divider reference with 80 uA of follower sinks. The VR sinks run 5% below
their 10 uA at tt, because they are 1 um long against the diode's 2 um.

4. VR reference
---------------

vref was simulated at each process over the supply ends and nominal
(1.14, 1.20 and 1.26 V) and over -20, 27 and 85 C, nine points in all, with
VR read at the follower output. The table gives the range of VR at each
process.

========= ========== ========== ==========
Process   VR min     VR max     spread
========= ========== ========== ==========
tt        0.2800 V   0.2812 V   0.44%
ss        0.2794 V   0.2805 V   0.40%
ff        0.2803 V   0.2816 V   0.46%
========= ========== ========== ==========

At 27 C and 1.20 V, VR is 0.2811 V at tt, 0.2804 V at ss and 0.2816 V at ff,
so the process moves it by 1.2 mV. At tt VR is 0.5 to 0.8 mV lower at -20 and
85 C than at 27 C, from the curvature of VEB, and the supply moves it by
0.6 mV at 85 C and by 0.2 mV at -20 C.

The output impedance of vr was simulated as the voltage of vr for 1 uA of AC
current into it, with the testbench loads. The table gives its magnitude.

========= ======== ========= ========= ========= ==================
Corner    1 MHz    10 MHz    30 MHz    50 MHz    peak
========= ======== ========= ========= ========= ==================
tt        2.2 Ohm  22.9 Ohm  76 Ohm    135 Ohm   2.2 kOhm, 400 MHz
ss_cold   2.6 Ohm  25.6 Ohm  76 Ohm    128 Ohm   2.7 kOhm, 400 MHz
ss_hot    4.1 Ohm  40.6 Ohm  122 Ohm   206 Ohm   2.2 kOhm, 350 MHz
ff_cold   1.2 Ohm  12.8 Ohm  46 Ohm    87 Ohm    2.2 kOhm, 480 MHz
ff_hot    2.0 Ohm  20.9 Ohm  79 Ohm    150 Ohm   1.9 kOhm, 420 MHz
========= ======== ========= ========= ========= ==================

The impedance rises like an inductance above a few MHz. With 45 uA in the
follower PMOS in place of 60 uA it is about 45% higher at 10 and 50 MHz than
with the divider reference, and its peak is 1.9 to 2.7 kOhm against 1.6 to
1.7 kOhm.

5. x common-mode loop
---------------------

The loop holds the mean of xp and xn within 1.1 mV of VR at every corner in
the testbench plant (2 kOhm from each x to vr). Its DC loop gain is only 15 to
32 dB, because the plant gain gm R1 of the x sink is below 1, so the residue
is mostly the amplifier's systematic offset, which the load sizing trims. Each
sense gate adds about 7 fF to its x node (100 MHz, tt).

6. Loop stability
-----------------

The testbench opens the VR loop at vrs and the bandgap loop between its
amplifier output and the core gates, in a copy of the bandgap that takes
nbias from a diode like the block's. Both use Tian's double injection. The
follower's own loop was opened at the gate of its PMOS in a copy of the
subcircuit. The table gives the margins and crossovers.

========= ================= ================= ==================
Corner    VR loop           bandgap loop      follower loop
========= ================= ================= ==================
tt        83 deg, 51 MHz    66 deg, 29 MHz    77 deg, 0.52 GHz
ss_cold   91 deg, 50 MHz    64 deg, 30 MHz    68 deg, 0.46 GHz
ss_hot    82 deg, 39 MHz    67 deg, 25 MHz    82 deg, 0.49 GHz
ff_cold   84 deg, 67 MHz    66 deg, 33 MHz    69 deg, 0.56 GHz
ff_hot    75 deg, 52 MHz    68 deg, 27 MHz    79 deg, 0.57 GHz
========= ================= ================= ==================

The follower NMOS carries 15 uA, so that its PMOS keeps 45 uA. With 20 uA in
the NMOS the follower's margin was 60 to 75 deg, and a larger split capacitor
cost the VR loop 6 deg in the whole circuit (note "VR follower margin at
60 uA of sinks"). The follower margin falls as capacitance is added on vr, so
a load above about 150 fF more than the testbench's needs a new compensation.
The VR amplifier's Miller capacitor is 10 um square, which raises the VR loop
crossover by about 1.6 times over the 13 um square of the follower work. In
the whole circuit vr must stay within 2 mV while the pre-VGA copies settle,
and the slower loop let it drift by 1.2 mV from 40 to 100 ns after EN
(note "VR and the pre-VGA servos settle late after EN"). The follower loop is
not changed by it.

The whole-circuit loop testbench (all blocks) gives the margins in the next
table, each pair at VCTRL 0 and VDD.

========= ================= ================= ==================
Corner    VR loop           common-mode loop  least of all loops
========= ================= ================= ==================
ss_cold   74.3, 76.4 deg    88.1, 68.5 deg    51.3 deg, servo shp
ff_hot    52.9, 56.7 deg    88.6, 69.1 deg    52.9 deg, VR loop
========= ================= ================= ==================

With the 13 um square Miller capacitor the VR loop had 87.0 and 88.0 deg at
ss_cold and 69.3 and 71.3 deg at ff_hot.

7. Enable and wake-up
---------------------

The settling times run from the 50% point of the EN edge until the node stays
within its band: 2 mV for VR, 1% for every sink current and 1% for xcm. A
second edge follows 100 ns of EN low and is read against its own final
value. The table gives the worse of the two edges.

========= ========= ========= =========
Corner    VR        sinks     xcm
========= ========= ========= =========
tt        22.2 ns   12.5 ns   29.8 ns
ss_cold   22.3 ns   10.3 ns   22.4 ns
ss_hot    31.1 ns   17.4 ns   35.8 ns
ff_cold   19.2 ns   8.5 ns    23.5 ns
ff_hot    22.5 ns   14.4 ns   36.2 ns
========= ========= ========= =========

Every node is within the 40 ns budget at every corner in the block
testbench. In the whole circuit the pre-VGA and the attenuators load vr with
up to 450 uA while their copies settle, and the pre-VGA x nodes settle with
the x common-mode loop. The next table gives the whole circuit with no tone
(wakenodes testbench, VCTRL 0), with xcm read to 1.5 mV, against the circuit
before the wake sink, the 10 um square Miller capacitor and the pre-VGA
changes of the note "VR and the pre-VGA servos settle late after EN" in
brackets.

========= ============== ==============
Corner    VR, 2 mV       xcm, 1.5 mV
========= ============== ==============
tt        29.6 (72.0) ns 28.8 (75.5) ns
ss_cold   23.1 (81.3) ns 22.6 (116.7) ns
ss_hot    33.6 (50.4) ns 36.1 (67.7) ns
ff_cold   26.5 (70.2) ns 23.4 (85.4) ns
ff_hot    27.6 (56.2) ns 35.5 (54.7) ns
========= ============== ==============

The failures met on the way are recorded in ``doc/failures/bandgap-wake.rst``.

Leakage with en low is below 0.05 uA except at ff_hot, where it is 0.66 uA.

8. Testbench
------------

``bench/bias.sp`` feeds IBIAS from a PMOS mirror on its own supply, loads each
sink with a PMOS diode W = 4 um, L = 0.5 um and a small pull-up, and models each
x node with its input current source, an NMOS sink W = 4 um, L = 1 um on xcm,
a 2 kOhm rppd to vr and 5 fF. Each x source carries twice the current of its
ib sink, as the pre-VGA input stage does. EN comes through 500 Ohm with 200 ps
edges. It rises at 100 ns, falls at 1.1 us, rises again at 1.2 us and falls at
2.2 us. The loads, the plants and the bandgap copy run from a separate supply,
so that the vdd source carries the block alone. After the transient the deck
runs the AC cases and nine operating points over supply and temperature.

The figures printed by the testbench are listed in the next table.

=============== ==========================================================
Figure          Definition
=============== ==========================================================
vr_v            VR, settled at 1.05 us
xcm_v           xcm, settled
x_err_mv        mean of xp and xn less VR
ib_ua           mean of the five sink currents
ib_min_ua       smallest sink current
ib_max_ua       largest sink current
idd_on_ua       current from vdd, enabled and settled
idd_off_ua      larger of the vdd and vss currents with en low
t_wake_ns       first EN edge to vr and xcm within 1% of their settled values
t_vr_ns         first EN edge to VR within 2 mV
t_ib_ns         first EN edge to every sink current within 1%
t_xcm_ns        first EN edge to xcm within 1%
t_*_again_ns    the same after 100 ns of EN low
vr_zout_ohm     impedance of vr at 10 MHz, enabled
pm_vr_deg       margin of the VR loop, opened at vrs
fc_vr_mhz       crossover of the VR loop
pm_bg_deg       margin of the bandgap loop, in the copy
fc_bg_mhz       crossover of the bandgap loop
vr_min_v        least VR over 1.14 to 1.26 V and -20 to 85 C
vr_max_v        largest VR over the same points
vr_spread_pct   vr_max_v less vr_min_v, in percent of their mean
=============== ==========================================================

The results at the five corners are given in the following table.

=============== ========= ========= ========= ========= =========
Figure          tt        ss_cold   ss_hot    ff_cold   ff_hot
=============== ========= ========= ========= ========= =========
vr_v            0.2811    0.2798    0.2794    0.2810    0.2808
xcm_v           0.415     0.468     0.448     0.383     0.363
x_err_mv        -0.15     0.54      0.02      -0.34     -1.01
ib_ua           10.09     9.77      9.90      10.31     10.39
idd_on_ua       105.5     90.6      102.3     110.4     120.2
idd_off_ua      0.019     0.003     0.042     0.012     0.658
t_wake_ns       30.3      29.4      37.0      23.9      36.6
t_vr_ns         24.1      31.3      28.0      22.8      17.9
t_ib_ns         12.5      12.8      17.1      9.0       14.1
t_xcm_ns        30.3      24.6      37.0      23.9      36.6
t_vr_again_ns   19.3      32.9      22.8      21.6      23.9
t_ib_again_ns   12.4      12.7      17.0      8.6       14.0
t_xcm_again_ns  27.0      21.7      20.7      22.2      35.5
vr_zout_ohm     22.9      25.6      40.6      12.8      20.9
pm_vr_deg       92.5      99.3      90.4      93.6      84.5
pm_bg_deg       66.4      64.4      67.5      65.6      68.4
vr_spread_pct   0.44      0.40      0.40      0.46      0.46
=============== ========= ========= ========= ========= =========

The sink currents follow IBIAS, which the bench mirror sets between 2% below
and 4% above 20 uA. ib_min_ua and ib_max_ua equal ib_ua without mismatch.

9. Mismatch
-----------

Twenty fixed-seed samples were run at tt with the kit's mismatch models. The
table gives the spread.

============================== ========================================
Quantity                       Result over 20 samples
============================== ========================================
VR                             0.261 to 0.297 V, sigma 11.1 mV
VR spread over supply and      0.37 to 1.23%
temperature
mean x less VR                 -6.9 to 5.1 mV, sigma 3.0 mV
sink current                   9.4 to 10.6 uA, sigma 0.25 uA
spread of the five sinks       3.7% on average, 6.8% at most
current from vdd               99 to 113 uA
t_vr_ns, t_xcm_ns              22.4 to 25.9 ns, 28.5 to 31.6 ns
============================== ========================================

The bandgap amplifier's offset adds to the PTAT voltage of 53.8 mV and is
doubled at vref, and the copies of the core current add their own mismatch to
the PTAT part, so VR spreads 2.6 times as far as with the divider (sigma
4.2 mV over 10 samples). An offset also tilts the drift, which leaves one
sample in twenty at 1.23% over supply and temperature.

10. Limits
----------

The following points are known and left open.

* VR has a sigma of 11.1 mV under mismatch. A bandgap pair of 8 um by 1 um in
  place of 4 um by 0.5 um would halve its offset, but it cut the bandgap
  margin to 52 to 54 deg and lengthened t_vr_ns to 44 ns at ss_cold.
* The impedance of vr exceeds 100 Ohm above 25 to 55 MHz, depending on the
  corner, and peaks at about 2.3 kOhm near 0.4 GHz.
* In the whole circuit vr takes 50 ns at ss_hot and 80 ns at tt to come
  within 2 mV, because the pre-VGA drives current into it before the follower
  is up and x settles with the pre-VGA servos.
* The IBIAS pin sits at 0.65 V at tt, 0.25 V above the former input.
* The common-mode offset (sigma 3.0 mV) is set by the sense pair.
