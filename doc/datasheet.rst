Duilex variable gain amplifier
==============================

1. Description
--------------

Duilex is a current-mode variable gain amplifier whose gain is linear in dB
over the control voltage. It is a hard macro for the IF automatic gain
control loop of a wireless receiver, on IHP SG13G2 with the sg13_lv devices,
for 1.14 to 1.26 V and -20 to 85 C. The gain follows the pseudo-exponential
law

::

    A(k) = G0 (1/k) (1 - k)/(1 + k),        k = R2/R1 = 0.85 - 0.65 VCTRL/1.0 V

which spans 30.7 to 32.7 dB within 1.5 dB of a straight line in dB over the
five corners. A complementary pre-VGA gives the 1/k term and a
negative-feedback attenuator around a differential-pair OTA gives
(1 - k)/(1 + k). R1 and R2 are two-MOSFET triode transresistors, and a
replica mapper turns the ground-referred VCTRL into the gate voltage of
every R1, so that k follows its law at every corner. Above VCTRL = 1.0 V the
mapper holds k at its floor of 0.20, so the gain stays at its maximum up to
VDD. The -3 dB bandwidth at maximum gain is at least 279 MHz, and the
macro draws 1.196 mA at tt (run of ``make check`` on commit 846fabc). When EN
is low every branch carries only
leakage.

The attenuator is drawn and every figure of this datasheet is simulated with
the netlist extracted from its layout. The other blocks are simulated as
their schematics with estimated wire loads.

2. Block diagram
----------------

The signal path is pseudo-differential. Two equal halves, P and N, each
carry one pre-VGA and one attenuator, and they share the bias block, the
reference VR and the mapper.

::

    INP --> prevga (P) --(2 copies)--> atten (P): ota + R1 + R2 --> OUTP
    INN --> prevga (N) --(2 copies)--> atten (N): ota + R1 + R2 --> OUTN
    VCTRL --> mapper --> VG1 (every R1), VG2 (every R2)
    IBIAS, EN --> bias --> 10 uA sinks, VR, x common-mode loop, enable

The input current enters a PMOS common-gate stage and develops a voltage
across R1 at the pre-VGA node x. A follower and two resistor batteries
shift x to the gates of an NMOS and a PMOS copy device, and two matched
copies drive the attenuator nodes na and nb. In the attenuator, R2 sits on
na and R1 on nb, and the PMOS pair whose gates are na and nb returns its
own drain currents to them, which closes the loop. Quarter-size copies of
the pair drive the output through mirrors of gain 3. A common-mode loop
holds the mean of the two x nodes at VR (about 0.28 V), and the even
harmonics of the two halves cancel at the differential output.

3. Pins
-------

The pins of the top-level subcircuit ``duilex`` are given in the next table.
Gain is (I_OUTP - I_OUTN)/(I_INP - I_INN), and an amplitude is the peak of
I_INP - I_INN. The pin levels are the operating point that the agcstep
bench prints at the start of its two runs (tone at zero, VCTRL 0.2 V and
0.8 V, equal within 0.1 mV) in the CI run of commit 299a546; the CI run of
commit 2812238 printed the same.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - VDD
     - supply
     - 1.14 to 1.26 V
   * - VSS
     - supply
     - ground
   * - INP, INN
     - input
     - differential signal current into a low input impedance; with the
       source of section 4 the pins sit at 0.737 V at tt, 0.784 V at ss_hot,
       0.840 V at ss_cold, 0.625 V at ff_hot and 0.688 V at ff_cold (0.62 to
       0.84 V)
   * - OUTP, OUTN
     - output
     - differential signal current into the next stage, held at 0.6 V
   * - VCTRL
     - input
     - gain control from 0 to VDD, law on 0 to 1.0 V and maximum gain
       above it, about 0.41 MOhm to VR on chip
   * - EN
     - input
     - CMOS level, high enables the macro and low leaves leakage only
   * - IBIAS
     - input
     - 20 uA bias current into the pin, which sits at 0.643 V at tt,
       0.687 V at ss_hot, 0.710 V at ss_cold, 0.571 V at ff_hot and 0.599 V
       at ff_cold, so the source needs compliance to 0.71 V

4. Operating conditions
-----------------------

Every figure in this datasheet holds under the conditions of the next
table, which are those of the testbenches.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Quantity
     - Value
     - Note
   * - supply VDD
     - 1.14 to 1.26 V
     -
   * - temperature
     - -20 to 85 C
     -
   * - IBIAS
     - 20 uA
     - from a PMOS mirror on its own supply
   * - input source
     - 50 kOhm in parallel with 50 fF to 0.75 V, each pin
     - equal and opposite signal currents
   * - input amplitude at 0 dB gain
     - 8 uA peak differential
     - the THD condition
   * - output load
     - 1 kOhm rppd to 0.6 V, each pin
     -
   * - VCTRL source resistance
     - 10 kOhm
     - a source of Rs moves k at 1.0 V by 0.47 (Rs - 10 kOhm)/0.42 MOhm
   * - EN drive
     - 500 Ohm, 200 ps edges
     -

The five corners are tt (1.20 V, 27 C), ss_cold (1.14 V, -20 C), ss_hot
(1.14 V, 85 C), ff_cold (1.26 V, -20 C) and ff_hot (1.26 V, 85 C), with the
PDK's worst-case resistors and capacitors at the slow corners and its
best-case ones at the fast corners.

5. Electrical characteristics
-----------------------------

The figures come from a run of ``make check`` on a clean clone of commit
846fabc, with every corner and the mismatch samples, read from the run
folders of that run. Each figure was made by the bench named in its row at the corner of its
column, as the worst over the bench's runs at that corner. The attenuator
and the pre-VGA were the netlists extracted from their layouts in every
whole-circuit bench, and every other block was its schematic. The sign-off
tool labels these figures schematic, because not every cell is drawn. The
two mapper rows come from the mapper block bench with the bias block, at
1.14, 1.20 and 1.26 V. model_agreement compares the model with the
transistors, and pre_pole and loop_gain are figures of the model, whose
parameters come from block runs at the same corner, the pre-VGA and the
attenuator extracted
(section 10). An empty cell is a corner at which the row is not judged.

.. list-table::
   :header-rows: 1
   :widths: 20 13 9 9 9 9 9 11 11

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Bench
     - Netlist
   * - function_typical (dB)
     - at least 24
     - 31.66
     -
     -
     -
     -
     - func
     - extracted atten and pre-VGA
   * - function (dB)
     - at least 24
     - 31.66
     - 31.85
     - 31.37
     - 31.91
     - 31.50
     - func
     - extracted atten and pre-VGA
   * - gain_range (dB)
     - at least 24
     - 32.19
     - 31.55
     - 30.85
     - 32.39
     - 32.27
     - gainlaw
     - extracted atten and pre-VGA
   * - gain_range_stretch (dB)
     - at least 30
     - 32.19
     - 31.55
     - 30.85
     - 32.39
     - 32.27
     - gainlaw
     - extracted atten and pre-VGA
   * - gain_monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - gainlaw
     - extracted atten and pre-VGA
   * - bandwidth (MHz)
     - at least 150
     - 351.9
     - 346.8
     - 278.8
     - 413.9
     - 333.8
     - ac
     - extracted atten and pre-VGA
   * - thd (%)
     - at most 2
     - 0.082
     - 0.089
     - 0.128
     - 0.034
     - 0.073
     - thd
     - extracted atten and pre-VGA
   * - noise_stretch (pA/rtHz)
     - at most 10
     - 18.98
     -
     -
     -
     -
     - noise
     - extracted atten and pre-VGA
   * - wake_up (ns)
     - at most 200
     - 152.0
     - 182.4
     - 176.8
     - 118.4
     - 129.2
     - wake
     - extracted atten and pre-VGA
   * - supply_enabled (mA)
     - at most 1.25
     - 1.196
     -
     -
     -
     -
     - supply
     - extracted atten and pre-VGA
   * - supply_disabled (uA)
     - at most 1
     - 0.050 at 27 C, 0.416 at 85 C
     -
     -
     -
     -
     - supply
     - extracted atten and pre-VGA
   * - stability (deg)
     - at least 45
     - 52.0
     - 49.9
     - 54.5
     - 48.6
     - 52.6
     - stab
     - extracted atten and pre-VGA
   * - start_up (%)
     - at most 5
     - 0
     - 0
     - 0
     - 0
     - 0
     - startup
     - extracted atten and pre-VGA
   * - model_agreement (dB)
     - at most 1
     - 0.67
     - 0.86
     - 0.77
     - 0.74
     - 0.29
     - model
     - model against extracted atten and pre-VGA
   * - mapper_law
     - at most 0.01
     - 0.0029
     - 0.0027
     - 0.0032
     - 0.0037
     - 0.0073
     - mapper
     - mapper and bias schematic
   * - mapper_clamp
     - at most 0.01
     - 0.0032
     - 0.0020
     - 0.0038
     - 0.0030
     - 0.0044
     - mapper
     - mapper and bias schematic
   * - pre_pole (MHz)
     - at least 450
     - 816
     - 820
     - 562
     - 1108
     - 744
     - model
     - model
   * - loop_gain
     - at least 1
     - 1.46
     - 1.77
     - 2.03
     - 1.13
     - 1.36
     - model
     - model

Every row is met except the stretch row noise_stretch (section 11), and
gain_range_stretch is met at every corner. The wake-up is read on the
tone's envelope (section 8).

The mismatch rows run 20 fixed-seed samples at tt in the same run. Their
worst samples are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 25 15 20 20 10 10

   * - Row
     - Limit
     - Worst sample
     - Spread of the 20 samples
     - Bench
     - Netlist
   * - gain_range_mismatch (dB)
     - at least 24
     - 27.62 (sample 10)
     - 27.62 to 33.52
     - gainlaw
     - extracted atten and pre-VGA
   * - thd_mismatch (%)
     - at most 2
     - 0.506 (sample 1)
     - 0.077 to 0.506
     - thd
     - extracted atten and pre-VGA

The same runs give the further figures of the next table, which hold no row.
The gain is the 1 MHz gain of the gainlaw bench, the range window is the
VCTRL span of the best line, and the wake-up times are the worst of each
VCTRL setting of the wake bench over its four tone phases.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain at VCTRL 0 (dB)
     - -27.14
     - -27.96
     - -27.70
     - -27.03
     - -26.72
   * - gain at VCTRL = VDD (dB)
     - 5.06
     - 4.09
     - 4.16
     - 5.36
     - 5.63
   * - range window (V)
     - 0 to 1.06
     - 0.01 to 1.05
     - 0.02 to 1.06
     - 0 to 1.08
     - 0 to 1.08
   * - bandwidth at VCTRL 0 (MHz)
     - 1549
     - 1643
     - 1441
     - 1524
     - 1440
   * - THD output tone (uA peak)
     - 7.48
     - 7.61
     - 7.36
     - 7.54
     - 7.37
   * - wake-up at VCTRL 0 (ns)
     - 152.0
     - 175.0
     - 176.8
     - 118.4
     - 106.3
   * - wake-up at VCTRL 1.0 V (ns)
     - 128.5
     - 182.4
     - 166.0
     - 115.4
     - 129.2

The margin rows of the same run are in section 12.

6. Typical curves
-----------------

The curves are drawn by doc/plots.py from the raw files of ``signoff sim``
runs of the benches, with the attenuator extracted. ``make plots`` runs the
benches into build/plots and then the script.

.. image:: gain_law.png

The gain law at the five corners, with the best-fit line of each corner
dashed over its range window (gainlaw bench, two dc sweeps a corner). Made
by ``make plots`` on the circuit of commit 0c594a8.

.. image:: frequency_response.png

The frequency response at maximum gain (VCTRL = VDD) and minimum gain
(VCTRL = 0) at every corner, the attenuator and pre-VGA extracted (ac
bench). Made by ``make plots`` on the circuit of commit 0c594a8.

.. image:: thd_level.png

THD against input level at tt, 10 MHz and 0 dB gain (thd bench at ain of 2,
4, 8, 12 and 16 uA, each with its own search for 0 dB). The level is the
current measured at the pins, which is below ain because part of the source
current flows in the source impedance. THD runs from 0.006 % at 1.9 uA to
0.38 % at 15.1 uA. The dotted line is the 2 % limit. Made by ``make plots``
on the circuit of commit 0c594a8.

.. image:: wake_up.png

The differential output current after the EN edge at tt, at VCTRL 0 and
1.0 V (wake bench, the 0 deg run of each pair). The dotted line is the 50 %
point of EN and the dashed line the settling time that the wake_up row reads
from the envelope of the pair. Made by ``doc/plots.py`` from the wake runs
at tt of the run of ``make check`` on commit 846fabc.

7. Noise
--------

The input-referred current noise at 10 MHz, maximum gain (VCTRL = VDD) and tt
is 19.10 pA/rtHz with the attenuator and pre-VGA extracted (noise bench, CI
run of commit 7888a15). The split by contributor below was made on commit
eb50c94, before the drawn pre-VGA and the flat stage, and was not rerun. The noise_parts bench
(``make noise-parts``) splits it by contributor. It runs .noise with one
output vector for each device, sums the output noise across the two loads of
each group in power, and divides it by the transimpedance from I_INP - I_INN
to the load voltage from an .ac run at the same bias (1.870 kOhm). It runs on
the schematic, because the extractor renumbers the devices of the
attenuator, and gives 19.16 pA/rtHz in all. The source resistors of the
testbench are noiseless. The rppd resistors of the PDK make thermal noise in
.noise.

The contributors are given in the next table, for both halves together, from
the ``signoff sim`` run of the noise_parts bench at tt on the working tree
that became commit 5b07b7d, before the mapper's start-up aids. Its total of
19.16 pA/rtHz equals the noise figure of the CI run.

.. list-table::
   :header-rows: 1
   :widths: 30 45 12 13

   * - Group
     - Devices
     - pA/rtHz
     - Share of power (%)
   * - output mirrors
     - quarter-size pair copies xm1b, xm2b, NMOS mirrors of gain 3, PMOS
       mirror (ota)
     - 9.98
     - 27.1
   * - battery replicas and servos
     - replica follower and batteries, replica copies, servo amplifiers
       (prevga)
     - 9.23
     - 23.2
   * - batteries
     - xrn, xrp, sinks xmsn, xmsp, source xmpu (prevga)
     - 7.54
     - 15.5
   * - pre-VGA bias
     - xmib, xmnrf, xmnd, xmvr, xrcg, xmvsw
     - 6.58
     - 11.8
   * - bias sinks
     - 10 uA sinks of the bias block to both pre-VGAs and both OTAs
     - 4.25
     - 4.9
   * - input stage
     - xmcs, xmcg (prevga)
     - 3.15
     - 2.7
   * - OTA sinks
     - na and nb sinks and their reference (ota)
     - 3.07
     - 2.6
   * - follower
     - xmfs, xmf, xmfsw (prevga)
     - 3.06
     - 2.6
   * - loads
     - the two rppd loads of the testbench
     - 2.98
     - 2.4
   * - copies
     - xmpa, xmna, xmpb, xmnb (prevga)
     - 2.90
     - 2.3
   * - OTA pair and tail
     - xm1a, xm2a, xmt1, xmt2 (ota)
     - 2.42
     - 1.6
   * - input sink
     - xmxs (prevga)
     - 2.41
     - 1.6
   * - R1 of the pre-VGA
     - xr1 (prevga)
     - 2.36
     - 1.5
   * - R1 and R2 of the attenuator
     - xr1, xr2 (atten)
     - 0.92
     - 0.2

The mapper, the rest of the bias block and the IBIAS mirror of the testbench
add 0.01 pA/rtHz together.

Four groups give three quarters of the noise power. The output mirrors
carry the noise of the quarter-size pair copies straight to the output, and
flicker noise is still a large part of it at 10 MHz in these 0.13 um
devices. The battery currents flow into the copy gates gn and gp, where the
battery resistor of 20 kOhm and its 20 um square bypass capacitor set the
impedance at 10 MHz. That is well above R1 at maximum gain (about 6.2 kOhm
at tt), so the battery noise is referred to the input with a gain above 1.
The replica servos cross over well above 10 MHz (26 to 63 MHz at ss_hot and
ss_cold, stab bench), so the noise of each replica reaches the battery sinks
through the servo output. The pre-VGA bias reaches the input through the
input source xmcs and through the reference currents of both replica
copies. Without the output mirrors the rest gives 16.35 pA/rtHz, so the
10 pA/rtHz goal cannot be reached without a change in the drawn attenuator.
The failure note "Pre-VGA noise at 10 MHz is above its stretch goal"
records the changes that were tried in the pre-VGA.

8. Power-down and wake-up
-------------------------

When EN is low, every gate of the bias block is held at its off rail, the
mapper opens its VCTRL switch and the IBIAS branch is switched off, so only
leakage flows. The supply current is then 0.050 uA at 27 C and 0.416 uA at
85 C (supply bench, tt, CI run of commit 7888a15).

After EN rises, the envelope of a 10 MHz tone is within 1 dB of its final
amplitude in 118 to 183 ns at every corner, control and tone phase, and in
134 to 200 ns after EN has been low for 20 or 100 ns (wake, wake_mid and
wake_again benches, section 12.3). At ss with 1.26 V and 85 C the return
after 20 ns low fails wake_up by 0.3 ns (section 12.3). The mapper sets the pace. Its replica
chains start with the R1 chain off, so the servo would wind vg1 up to VDD.
A sense copy of the servo output device limits that device's current, the
VCTRL loop starts with its input node held on VR until a start-up ramp runs
out (47 ns after EN at ss_hot), and the servo's tail carries 3 uA more while
the loop is held. The document "Duilex control mapper" describes them, and
the failure notes "Mapper wake-up is too slow at low gain" and "Mapper
VCTRL loop margin and the wake-up between peaks" record the attempts.

9. Layout and area
------------------

The attenuator (the OTA and both transresistors of one half) and the pre-VGA
(one half) are each drawn by a gdstk script and placed twice. Their
figures, from the CI run of commit 7888a15 of the two layout configurations
(``signoff/atten.toml`` and ``signoff/prevga.toml``, both SIGNOFF PASS), are
given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Item
     - Attenuator
     - Pre-VGA
   * - area of one cell
     - 2025.7 um2 (55.46 um by 36.52 um)
     - 11573.1 um2 (195.19 um by 59.29 um)
   * - area of the two cells
     - 4051.4 um2
     - 23146.2 um2
   * - DRC, PDK KLayout deck
     - no error
     - no error
   * - LVS, netgen
     - match
     - match
   * - planted layout fault
     - caught by LVS (gate strap)
     - caught by LVS (copy drain on the other output)

.. image:: atten_layout.png

.. image:: prevga_layout.png

The attenuator and pre-VGA layouts, made by ``make layout-plot`` (the
document "Layouts" gives the floorplans and the extracted net capacitance).

The R1 and R2 devices stand in one row in common centroid (R2a R1a R1b R2b)
with a dummy at each end, the OTA pair is interdigitated in finger pairs
(A B B A) with dummies, and the na and nb sinks form a matched pair. In the
pre-VGA the two copies of each polarity are matched in common centroid with
dummies, the replica copies sit beside them and the bypass capacitors above
the PMOS rail. Each block's own row on the extracted cell is given in the
next table (same run). The layout configurations have no ff_hot corner.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - atten_bandwidth, k = 0.20 (MHz, at least 400)
     - x_pole of the pre-VGA (MHz, at least 450)
   * - tt
     - 645.7
     - 833.1
   * - ss_cold
     - 702.8
     - 832.6
   * - ss_hot
     - 549.7
     - 573.1
   * - ff_cold
     - 712.0
     - 1129.0

The mapper, bias block and trim decoder are not drawn into the macro yet,
so the area of the whole macro is not given (``signoff/pending``, item
macro_views).

10. Gain-law model
------------------

A Python model (python/duilex/model.py) gives the gain law, the pre-VGA and
attenuator poles, THD against level, the input-referred noise at 10 MHz and
an AGC step from a table of parameters, without ngspice. The model bench
(bench ``model`` of signoff/duilex.toml) takes the parameters from runs of
the mapper, the pre-VGA and the extracted attenuator at each corner, sweeps
the whole circuit's gain law at the same corner, and prints the largest
difference between the two over the transistor law's range window
(model.gain_err_db). The document "Duilex gain-law model" gives the
equations, the fits and every parameter.

The model figures of the next table come from the CI run of commit
eb50c94, before the flat stage and the drawn pre-VGA, and were not
regenerated; each is a model figure except gain_err_db, which compares the
model with the transistors (attenuator extracted). On the present circuit,
with the pre-VGA and attenuator extracted, the CI run of commit 7888a15
gives model_agreement, pre_pole and loop_gain as in section 5.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain_err_db, against transistors (dB)
     - 0.39
     - 0.60
     - 0.85
     - 0.32
     - 0.55
   * - model range_db, 1 mV steps (dB)
     - 32.1
     - 31.8
     - 31.1
     - 32.8
     - 32.1
   * - gain at VCTRL 0 (dB)
     - -26.6
     - -27.9
     - -24.9
     - -28.3
     - -24.8
   * - gain at VCTRL = VDD (dB)
     - 5.5
     - 4.0
     - 6.2
     - 4.5
     - 7.3
   * - loop gain Gm(R1 + R2) at VCTRL 0
     - 1.45
     - 1.70
     - 1.96
     - 1.14
     - 1.37
   * - loop gain Gm(R1 + R2) at VCTRL = VDD
     - 3.99
     - 4.69
     - 5.38
     - 3.14
     - 3.78
   * - pre-VGA pole at full gain (MHz)
     - 695
     - 704
     - 473
     - 954
     - 623
   * - attenuator pole at full gain (MHz)
     - 1068
     - 1066
     - 779
     - 1361
     - 995
   * - THD at 8 uA, 0 dB (%)
     - 0.047
     - 0.012
     - 0.087
     - 0.002
     - 0.079
   * - input noise at 10 MHz, full gain (pA/rtHz)
     - 18.2
     - 17.7
     - 14.9
     - 21.8
     - 18.8
   * - AGC step, 20 dB, settled within 1 dB (ns)
     - 2807
     - 2662
     - 2707
     - 2924
     - 2967

model_agreement (at most 1 dB) is met at every corner. The model reads
about 0.25 dB above the transistors over most of the law, and the difference
grows towards VCTRL 0, where the gain is close to the attenuator null and an
error of 0.01 in k moves it by about 0.7 dB. The worst corner is ss_hot
(0.85 dB at the low end of the window).

Two rows of the project's own hold model figures to the plan's budgets:
pre_pole holds the pre-VGA pole at 450 MHz or more, and loop_gain holds
Gm(R1 + R2) at VCTRL 0 at 1 or more. Two planted faults move them, and CI
catches both: tests/faults/prevga_bypass_x.patch returns the bypass
capacitor of the NMOS gate battery to x and pulls the pre-VGA pole below
450 MHz at ss_hot, and tests/faults/ota_bias_half.patch draws the OTA
reference sinks of the bias block at half width, which halves the OTA
current and pulls the loop gain below 1.

The model has no input, gate or OTA internal pole, so its bandwidth at full
gain is about 1.6 times the ac bench's (377 against 241 MHz at ss_hot) and
must not stand in for the bandwidth row. Its THD comes from a dc transfer
and reads about half the thd bench's figure (0.047 against 0.098 % at tt),
because the 10 MHz tone adds distortion that the dc transfer does not see.
Its noise leaves out the output loads and reads 18.2 against the noise
bench's 19.2 pA/rtHz at tt.

11. Known limitations
---------------------

The open items of the design are given in the next table with their best
figures.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Item
     - Best figure
     - Limitation
   * - noise_stretch
     - 18.98 pA/rtHz at tt
     - The stretch goal is 10 pA/rtHz. It gates nothing. The output mirrors
       of the drawn attenuator give 10.0 pA/rtHz alone and the rest of the
       circuit 16.4 pA/rtHz, so the goal needs a quieter output stage and a
       quieter gp battery source (section 7).
   * - wake-up margin
     - 182.4 ns at ss_cold from a long disable, 199.4 ns at ss_hot after
       20 ns low
     - wake_up is met at the five corners, with 0.6 ns to spare after a
       short disable at ss_hot, and fails by 0.3 ns there at ss, 1.26 V and
       85 C (section 12.3). The wake_margin rows (150 ns) are missed. The
       mapper's start-up hold is timed by a ramp, so a bias block that
       settles later would release the VCTRL loop onto a VR that still
       moves.

12. Margins beyond the specification
------------------------------------

The figures of this section come from the run of ``make check`` on a clean
clone of commit 846fabc (rows of ``signoff/duilex.toml``, read from the run
folders of that run), except where a make target or another run is named.
The mapper law, read with the circuit's own VR at 1.14, 1.20 and 1.26 V at
every corner, stays within 0.0073 of its law in the mapper bench. Rows that are not met stand in
``signoff/pending`` and in section 11.

12.1 Reference and supply rejection
...................................

VR comes from a current-mode bandgap reference on pnpMPA diodes with rppd
ratios (``spice/bandgap.spice``), set to 0.280 V, and not from a divider of
VDD. It is disabled with EN and started by the EN edge. On the bias block
alone VR moves by at most 0.46% over 1.14 to 1.26 V and -20 to 85 C at each
process, and VR, the sinks and xcm settle within 24 to 37 ns of EN (bias
bench, section 5 of the document "Bias block"). The mapper law is now read
with the circuit's own VR at 1.14, 1.20 and 1.26 V at every corner.

The gain at VCTRL 0.5 V has the nominal value -10.6 dB, a constant of the
design, which is the gain at tt of the circuit with its drawn blocks. The rows that hold the gain against its nominal, against the supply
and under mismatch are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 12 12 12 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain at VCTRL 0.5 V (dB)
     - nominal -10.6
     - -10.62
     - -11.23
     - -10.97
     - -10.62
     - -10.27
   * - gain_nominal (dB)
     - at most 0.75
     - 0.03
     - 0.61
     - 0.33
     - 0.01
     - 0.37
   * - gain_supply (dB)
     - at most 0.3
     - 0.04
     -
     -
     -
     -

Both replica references of each pre-VGA half are copies of one current,
the VGS of an NMOS over a triode replica of R2 whose gate sits 0.21 V below
VDD, so the copy currents follow VTH and 1/R2. They run about 50 % above
their tt value at ff_cold and 40 % below it at ss_hot, which offsets the
copies' gm R2 and the attenuator's share of the gain over supply,
temperature and process (the note "Gain at VCTRL 0.5 V followed the supply
and the corner", section 4). The smallest margin is at ss_cold (0.61 against
0.75 dB).

12.2 Matching
.............

Under the 20 fixed-seed mismatch samples at tt the gain range has a mean of
30.77 dB and a standard deviation of 1.78 dB, so the mean less three sigma
is 25.43 dB, and every sample is monotonic over 0 to VDD. The rows are given
in the next table. The range follows k at VCTRL 0, whose sigma is set by the
mapper. Its worst sample (sample 10) meets gain_range_margin by 0.62 dB, but
the mean less three sigma lies below 27 dB, and on 50 seeds an earlier
circuit had samples below 27 dB (the note "Gain at VCTRL 0.5 V followed the
supply and the corner", section 2), so the row's pass on these 20 samples
rests on their draws.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12

   * - Row
     - Limit
     - Figure at tt, 20 samples
   * - gain_range_mismatch (dB)
     - at least 24
     - 27.62 worst
   * - gain_range_margin (dB)
     - at least 27
     - 27.62 worst
   * - gain_monotonic_mismatch
     - at least 1
     - 1 in every sample
   * - gain_mid_match (dB)
     - at most 0.8 (sigma)
     - 1.19 (missed)
   * - mapper_match
     - at most 0.025 (sigma)
     - 0.0401, mean k 0.824 (missed)

12.3 Wake-up at any tone phase, AGC step and overload
.....................................................

The wake-up is read on the envelope of the tone from a pair of runs 90 deg
apart, at four phases of the tone against EN, at every control, and after
EN has been low for 20 ns and for 100 ns (document "Duilex wake-up"). The
AGC step is a VCTRL step from 0.2 to 0.8 V and back in 10 ns through the
bench's 10 kOhm, with a 2 uA tone on, read to the gain within 1 dB of final.
The overload is a 40 uA peak burst (differential, at the source) for 300 ns
at maximum gain, read from its end to the gain of the 2 uA tone within 1 dB
of final. The AGC step and the overload read whole half periods of the
10 MHz tone, so they step by 50 ns. The rows are given in the next table,
each as the worst of its runs at the corner.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 12 12 12 12

   * - Row
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - wake_up_45 (ns)
     - at most 200
     - 152.0
     - 182.4
     - 176.8
     - 118.4
     - 129.2
   * - wake_up_mid, 0 and 90 deg (ns)
     - at most 200
     - 138.9
     - 182.4
     - 163.6
     - 123.2
     - 132.7
   * - wake_up_mid_45 (ns)
     - at most 200
     - 139.0
     - 182.5
     - 163.6
     - 123.2
     - 132.7
   * - wake_up_again, four phases (ns)
     - at most 200
     - 177.0
     - 186.9
     - 199.4
     - 155.6
     - 173.6
   * - wake_margin, 0 and 90 deg (ns)
     - at most 150
     - 152.0
     - 182.4
     - 176.8
     - 118.4
     - 129.2
   * - wake_margin_45 (ns)
     - at most 150
     - 152.0
     - 182.4
     - 176.8
     - 118.4
     - 129.2
   * - wake_margin_mid, 0 and 90 deg (ns)
     - at most 150
     - 138.9
     - 182.4
     - 163.6
     - 123.2
     - 132.7
   * - wake_margin_mid_45 (ns)
     - at most 150
     - 139.0
     - 182.5
     - 163.6
     - 123.2
     - 132.7
   * - wake_margin_again, four phases (ns)
     - at most 150
     - 177.0
     - 186.9
     - 199.4
     - 155.6
     - 173.6
   * - agc_step (ns)
     - at most 200
     - 100
     - 50
     - 100
     - 100
     - 100
   * - overload_recovery (ns)
     - at most 100
     - 50
     - 50
     - 50
     - 50
     - 50

Every wake_up row is met at the five corners, with 0.6 ns to spare after
EN has been low for 20 ns at ss_hot and VCTRL 1.0 V. One run of the three
wake benches outside CI at two more points of the supply and temperature
range (``signoff sim`` with ``--at``, same commit) gave 176.2 ns worst at tt,
1.14 V and 85 C, which meets wake_up, and 200.3 ns at ss, 1.26 V and 85 C
after 20 ns low at VCTRL 1.0 V, which fails it by 0.3 ns (182.3 ns from a
long disable there). The wake_margin rows at 150 ns are missed at ss_cold and
ss_hot, and at tt for wake_margin and wake_margin_again.

12.4 Supply by block
....................

The enabled supply current of each block at tt is given in the next table,
from ``make supply-parts`` (bench supplyparts) on commit 236401c, whose
circuit is that of the CI run of commit 7888a15.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Block
     - Current (uA)
   * - bias block with the bandgap reference
     - 130.8
   * - mapper
     - 80.7
   * - pre-VGA, two halves
     - 549.9
   * - attenuator, two halves
     - 433.8
   * - total
     - 1195.3

13. Gain trim decoder
---------------------

The gain trim (TRIM3 to TRIM0 in 0.5 dB steps) is not in the circuit yet,
so the macro has no TRIM pins and section 3 lists every pin (section 11 and
``signoff/pending``, item gain_trim). Its decoder trimreg stands on its own.
It is combinational with no storage: TRIM1 and TRIM0 pass to the fine
lines, TRIM3 and TRIM2 are decoded to a three-line thermometer code, every
line has its complement, and EN low turns every line off. The block runs
through the kit's OpenROAD flow at the slow and fast corners with a 4 ns
budget from input to output on a virtual clock, 1 ns of input and output
delay and a 5% derate. Its figures in the CI run of commit 7888a15 are given
in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - Value
     - Row
   * - testbench failures, 48 checks (every code, EN high and low, EN low
       with the inputs driven)
     - 0
     - trim_logic, at most 0
   * - setup slack, slow and fast corners (ns)
     - 1.249, 1.687
     - at least 0
   * - hold slack, slow and fast corners (ns)
     - 2.377, 2.157
     - at least 0
   * - routing violations
     - 0
     - trim_route, at most 0
   * - DRC violations, kit KLayout deck, less the global density rules
     - 0
     - trim_drc, at most 0
   * - standard-cell area (um2)
     - 185.1
     -
   * - die area (um2)
     - 10000
     -

The kit deck's 13 global density and coverage violations on the routed
decoder judge a whole chip's fill and are left to the assembled macro
(``signoff/pending``, item trimreg_density). The planted fault
``tests/faults/trimreg_crossed.patch`` crosses two thermometer outputs and
is caught by trim_logic.
