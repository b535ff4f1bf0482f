Crossings of the ranges
=======================

1. Crossings
------------

The five corners of the specification pair slow devices with slow passives,
low supply and the temperature of the same name. The block testbenches were
also run at the crossings in the next table, where the ranges are combined in
the other ways that the specification allows.

==================== ======= ====================== ======= ============
Crossing             Devices Resistors, capacitors  VDD     Temperature
==================== ======= ====================== ======= ============
A slow, cold         ss      wcs                    1.14 V  -20 C
B slow, cold, high   ss      wcs                    1.26 V  -20 C
C fast, hot, low     ff      bcs                    1.14 V  85 C
D slow, fast passive ss      bcs                    1.14 V  85 C
E fast, slow passive ff      wcs                    1.26 V  -20 C
==================== ======= ====================== ======= ============

A, B and C are corners of the locked limits with the supply moved by
``--at vdd``. D and E are the corners ss_hot_bcs and ff_cold_wcs of the
configuration ``crossings/duilex.toml``, which includes the locked limits and
names the project's testbenches, and ``crossings/atten.toml`` does the same
for the attenuator with ff_hot_lv in place of C. ``make crossings`` runs every
testbench at every crossing, outside CI. The figures below are from that run
on the circuit of commit e382e5c, with the attenuator extracted from its
layout and every other block on its schematic.

2. Pre-VGA
----------

The pre-VGA testbench takes the operating point of the whole circuit at VCTRL
1.0 V with the signal off. Its figures at the crossings are given in the
following table.

================= ======== ======== ======== ======== ========
Figure            A        B        C        D        E
================= ======== ======== ======== ======== ========
VR (V)            0.2644   0.2924   0.2646   0.2642   0.2928
x - VR (mV)       0.30     0.17     -0.33    0.05     -0.20
INP (V)           0.841    0.849    0.619    0.740    0.735
gn (V)            0.728    0.727    0.558    0.685    0.606
gp (V)            0.552    0.674    0.749    0.611    0.805
VDD - gp (V)      0.588    0.586    0.391    0.529    0.455
rn - VR (mV)      1.08     0.26     -0.01    1.08     -0.22
rp - VR (mV)      -2.38    -1.46    1.51     -2.92    0.65
PMOS copy (uA)    37.1     38.5     40.4     37.0     41.3
NMOS copy (uA)    40.6     41.5     42.1     40.5     42.8
imbalance (uA)    -3.52    -3.06    -1.68    -3.42    -1.54
gm of copies (mS) 0.971    0.997    0.870    0.831    1.026
IDD (mA)          1.107    1.156    1.226    1.140    1.239
================= ======== ======== ======== ======== ========

The pre-VGA works at every crossing. Both replica servos hold their copies
within 3 mV of VR, the copy currents stay within 8 % of 40 uA, and x stays
within 0.4 mV of VR, so the sinks keep the VDS of the node tables. The
lowest input level is 0.62 V at C, where the fast PMOS input and its low
VTH at 85 C meet the low supply, and the common-gate device still has
0.35 V across it. The lowest gm of the copies is 0.83 mS at D, where the
devices are slow and hot. It is set by the copy currents, which follow
IBIAS through the replica servos and not the resistor corner, so it equals
the 0.833 mS of ss_hot (``signoff sim crossings/duilex.toml prevga
--corner ss_hot --samples 0``).

3. Bias
-------

The bias testbench runs the block alone with its testbench plants. Its
figures are given in the next table.

================= ======== ======== ======== ======== ========
Figure            A        B        C        D        E
================= ======== ======== ======== ======== ========
VR (V)            0.2644   0.2924   0.2646   0.2642   0.2928
xcm (V)           0.472    0.473    0.364    0.452    0.384
x error (mV)      0.70     0.51     -0.86    0.09     -0.25
sink current (uA) 10.13    10.30    10.46    10.19    10.57
IDD enabled (uA)  113.2    117.7    128.0    118.7    127.3
IDD disabled (uA) 0.002    0.003    0.599    0.041    0.010
wake-up (ns)      45.1     44.6     54.3     58.3     41.0
Z of VR (Ohm)     16.1     13.7     17.6     23.0     10.8
================= ======== ======== ======== ======== ========

The bias block works at every crossing. VR stays at 0.232 VDD inside 0.25 to
0.31 V, the common-mode loop holds x within 0.9 mV of VR, the five sinks stay
within 6 % of 10 uA, and the block stays within its 130 uA and 100 ns
budgets. Z of VR is the impedance of vr at 10 MHz. The disabled current of 0.6 uA at C is leakage of the fast devices
at 85 C, as at ff_hot.

4. Whole circuit
----------------

The supply testbench runs the whole circuit enabled and then disabled at
VCTRL 0.5 V. Its figures at the crossing temperatures are given in the next
table.

================= ======== ======== ======== ======== ========
Figure            A        B        C        D        E
================= ======== ======== ======== ======== ========
IDD enabled (mA)  1.117    1.166    1.234    1.149    1.248
IDD disabled (uA) 0.008    0.009    1.257    0.085    0.024
================= ======== ======== ======== ======== ========

The circuit works at every crossing. The enabled current is highest at E
(1.248 mA), where fast devices at 1.26 V draw the most, and it is above the
1.0 mA of the architecture's budget at every crossing, as it is at tt
(1.196 mA). The specification holds the enabled and disabled currents at the
typical corner only (1.25 mA and 1 uA). The disabled current at C, 1.26 uA,
is leakage of fast devices at 85 C. Note that with ``--corner`` the
supply_disabled row also runs at 27 and 85 C and prints a miss at C and E at
85 C, which are not crossings and not rows of the specification.

No block stops working or leaves a budget of its own at the crossings, so no
change is proposed. The supply current above the architecture's 1.0 mA
total is the same at tt and is not a result of the crossings.

5. Mapper
---------

The mapper testbench runs the block alone with VR from a 0.28 V source and
gives k on a test pair of xres cells. Its figures at the crossings are given
in the next table.

=================== ======== ======== ======== ======== ========
Figure              A        B        C        D        E
=================== ======== ======== ======== ======== ========
k at VCTRL 0        0.8443   0.8447   0.8479   0.8456   0.8475
k at VCTRL 0.5 V    0.5230   0.5226   0.5265   0.5261   0.5249
k at VCTRL 1.0 V    0.2021   0.2014   0.2088   0.2064   0.2031
k at VCTRL = VDD    0.2007   0.2001   0.2012   0.2018   0.2005
k_err_max           0.0057   0.0053   0.0088   0.0064   0.0031
k_clamp_err         0.0007   0.0001   0.0013   0.0019   0.0005
wake, VCTRL 0 (ns)  618      647      471      445      616
wake, 1.0 V (ns)    288      309      169      192      277
IDD (uA)            68.9     69.6     78.7     75.1     73.5
=================== ======== ======== ======== ======== ========

The mapper works at every crossing. k stays within 0.009 of its law and
within 0.002 of its floor above the end of the law, so mapper_law and
mapper_clamp would hold there too. The wake-up of vg1 at VCTRL 0 is the open
wake_up row and is no worse at the crossings than at the corners.

6. Attenuator
-------------

The attenuator testbench drives the extracted cell as the pre-VGA copies do,
with k set to 0.20. Its figures are given in the next table (C is the corner
ff_hot_lv, fast devices and passives at 1.14 V and 85 C).

======================= ======== ======== ======== ======== ========
Figure                  A        B        C        D        E
======================= ======== ======== ======== ======== ========
bandwidth (MHz)         676      690      546      488      737
attenuation, 1 MHz (dB) -8.06    -7.59    -6.09    -7.44    -6.55
vg1 for k = 0.20 (V)    0.799    0.825    0.652    0.738    0.734
======================= ======== ======== ======== ======== ========

The attenuator works at every crossing, and its bandwidth stays above the
400 MHz of its row, lowest at D (488 MHz), where slow devices at 85 C meet
the low supply.

7. Commands
-----------

Every figure above was made by one of the following commands from the
project's root, as ``make crossings`` runs them, with BENCH prevga, bias,
supply or mapper. The attenuator runs use ``crossings/atten.toml`` with the
bench atten, and ff_hot_lv in place of ``ff_hot --at vdd=1.14``.

========= ==================================================================================
Crossing  Command
========= ==================================================================================
A         ``signoff sim crossings/duilex.toml BENCH --corner ss_cold --samples 0``
B         ``signoff sim crossings/duilex.toml BENCH --corner ss_cold --at vdd=1.26 --samples 0``
C         ``signoff sim crossings/duilex.toml BENCH --corner ff_hot --at vdd=1.14 --samples 0``
D         ``signoff sim crossings/duilex.toml BENCH --corner ss_hot_bcs --samples 0``
E         ``signoff sim crossings/duilex.toml BENCH --corner ff_cold_wcs --samples 0``
========= ==================================================================================
