Duilex gain-law model
=====================

1. Design
---------

The Python model (python/duilex/model.py) gives the gain of one half as the
product of the pre-VGA and the attenuator, both small-signal. The
transresistors follow

    R2 = 1/(2 beta (VDD - VR - VTH)),    R1 = R2/(k beta_ratio)

with k = max(k_floor, k0 - k_slope VCTRL). One pre-VGA copy carries
gm_pre/(1/R1 + g_x + j w c_x) of the input current into each of na and nb.
The attenuator is the pair of node equations on na (R2, g_n, c_n) and nb (R1,
g_n, c_n) with the floating Gm = gm_att between them, and its output is
Io = c_out gm_att (v_na - v_nb). With g_n and c_n at zero this is
c_out Gm (R1 - R2)/(1 + Gm (R1 + R2)). THD is HD3 of y = a1 x + a3 x^3 with
a3_rel = a3/a1 referred to the differential input current, and the
input-referred noise is in_pre and in_att over the magnitude of the pre-VGA gain, added in power.

The AGC step closes an integrating loop (3.3e4 V/s per dB of error) around
the law, with a one-pole detector of 100 ns on the output level in dB. The
input rises by 20 dB, centred on the law, and the step is settled once the
output stays within 1 dB of its reference.

2. Parameters
-------------

The model bench (python/duilex/modelbench.py, bench ``model`` of
signoff/duilex.toml) takes every parameter from block runs at the corner
that signoff gives it. The runs are five plain ngspice decks in bench/
(model_law.sp, model_mapper.sp, model_atten.sp, model_prevga.sp and
model_linear.sp, in that order), which run from the project root on the
typical models and schematics as they stand. For a corner, the bench
replaces each deck's model lines and the includes of cells that signoff
netlists with the corner's header and cells, so the attenuator is the
netlist extracted from its layout, and states after the deck's own
parameters the values that an earlier run found (VR, the two levels of VG1
and the control of 0 dB gain). It then reads the raw files. Each deck runs
on one thread, and a corner takes about 25 s. The next table gives the
source and the fit of each parameter.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Parameter
     - Run
     - Fit
   * - vr
     - whole circuit, dc sweep of VCTRL
     - mean of VR over the sweep
   * - vth, beta
     - mapper, dc sweep of VCTRL, VR at the corner's VR
     - drop over current of the two replica cells at VCTRL = VDD, where
       VG1 is furthest from VG2, solved for 1/R = 2 beta (VG - VR - VTH)
   * - k0, k_slope, k_floor
     - same mapper sweep
     - k = R2/R1 of the replica; line through every point at least 0.1
       above the floor, floor at VCTRL = VDD
   * - beta_ratio
     - attenuator with en low, 1 MHz test currents into na and nb
     - beta of the R1 cell over beta of the R2 cell, each from its
       conductance at the two VG1 levels of VCTRL 0 and VDD
   * - gm_pre, g_x, c_x
     - pre-VGA half with vr, vg1 and the copy outputs from sources, a
       Norton input as in the harness and a test current at x
     - g_x is i_x/v_x less 1/R1 at 1 MHz, c_x its imaginary part over
       32 to 316 MHz, gm_pre the copy current over the pin current times
       (1/R1 + g_x), at both settings of VG1
   * - gm_att, g_n, c_n, c_out
     - extracted attenuator driven as in bench/atten.sp, at the same two
       settings of VG1
     - the two node equations, with the model's R1 and R2, solved by least
       squares over both settings for g_n and Gm at 1 MHz and for c_n over
       32 to 316 MHz; c_out is Io/(Gm (v_na - v_nb))
   * - g_n, c_n (copy part)
     - pre-VGA half, 1 V ac on the copy output
     - output conductance and capacitance of one copy, added to g_n and c_n
   * - a3_rel
     - whole circuit, dc sweep of the differential input over +-10 uA at
       the 0 dB setting of VCTRL
     - fifth-order polynomial, a3/a1
   * - in_pre, in_att
     - .noise of the pre-VGA and the attenuator at 10 MHz, VCTRL = VDD
     - output noise over the block's gain, times sqrt(2) for the two halves

Each block run takes its reference current from the bias block, with
20 uA into IBIAS, as the whole circuit does, so a slip in a bias line moves
the block's parameters. The bias block's own VR buffer and x loop run on a
node of their own, and VR comes from a source at the whole circuit's VR.
The beta and VTH of the replica are read on the middle cell of each
three-cell chain, which sits on VR as the amplifier's cells do.

The attenuator fit uses R1 and R2 as the model computes them and not the
cells' own, so that g_n and gm_att carry what the transresistor law leaves
out. The pre-VGA bench holds x at VR with a slow bounded loop on xcm in place
of the common-mode loop, and loads x with a copy of the common-mode pair's
gate.

3. Parameters at each corner
----------------------------

The next table gives the parameters that the model bench printed in the CI
run of commit eb50c94 (``signoff run signoff/duilex.toml`` on a clean
clone), each also written into that corner's parameters.toml.

.. list-table::
   :header-rows: 1
   :widths: 22 15 15 15 15 15

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - VDD (V)
     - 1.20
     - 1.14
     - 1.14
     - 1.26
     - 1.26
   * - vr (V)
     - 0.2785
     - 0.2644
     - 0.2643
     - 0.2927
     - 0.2926
   * - vth (V)
     - 0.344
     - 0.430
     - 0.349
     - 0.321
     - 0.241
   * - beta (mA/V2)
     - 0.710
     - 0.911
     - 0.517
     - 0.891
     - 0.516
   * - beta_ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - k0
     - 0.850
     - 0.850
     - 0.850
     - 0.849
     - 0.850
   * - k_slope (1/V)
     - 0.650
     - 0.687
     - 0.684
     - 0.618
     - 0.617
   * - k_floor
     - 0.201
     - 0.200
     - 0.201
     - 0.200
     - 0.201
   * - gm_pre (mS)
     - 0.800
     - 0.799
     - 0.709
     - 0.888
     - 0.792
   * - g_x (uS)
     - 8.8
     - 9.0
     - 8.4
     - 9.9
     - 8.5
   * - c_x (fF)
     - 39.6
     - 38.7
     - 39.6
     - 40.0
     - 40.5
   * - gm_att (mS)
     - 0.548
     - 0.636
     - 0.490
     - 0.604
     - 0.473
   * - c_out
     - 1.034
     - 0.851
     - 0.943
     - 1.140
     - 1.227
   * - g_n (uS)
     - 108.6
     - 120.5
     - 121.0
     - 110.4
     - 105.6
   * - c_n (fF)
     - 70.7
     - 74.0
     - 76.7
     - 69.8
     - 69.3
   * - a3_rel (1/mA2)
     - -29.1
     - -7.3
     - -54.5
     - 0.9
     - -49.4
   * - in_pre (pA/rtHz)
     - 15.7
     - 15.0
     - 12.8
     - 18.7
     - 16.9
   * - in_att (pA/rtHz)
     - 42.2
     - 43.8
     - 46.0
     - 40.9
     - 41.7

About half of g_n is the output conductance of the pre-VGA copy (63 uS at
tt). The slope of k follows 0.28 V/VR, as the mapper note describes.

4. Agreement and budgets
------------------------

The same run swept the whole circuit's gain law by continuation (two dc
sweeps of VCTRL over 49 points with a differential dc step of 2 uA and
-2 uA). gain_err_db is the largest magnitude of the model gain less the transistor gain over the
transistor law's whole range_db window (the widest window of at least
200 mV that stays within 1.5 dB of its line), not over a 24 dB part of it.
The row model_agreement holds it at 1 dB, the project's row pre_pole holds
the pre-VGA pole at 450 MHz and the project's row loop_gain holds
Gm(R1 + R2) at VCTRL 0 at 1. The figures are given in the next
table, all from the model except the law window, which is the transistor
law's.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - gain_err_db (dB)
     - 0.39
     - 0.60
     - 0.85
     - 0.32
     - 0.55
   * - transistor window (V)
     - 0 to 1.050
     - 0.0238 to 1.021
     - 0.0238 to 1.021
     - 0 to 1.129
     - 0 to 1.129
   * - transistor span in window (dB)
     - 32.4
     - 31.1
     - 30.6
     - 32.7
     - 32.2
   * - model range_db (dB)
     - 32.1
     - 31.8
     - 31.1
     - 32.8
     - 32.1
   * - model gain at VCTRL 0, VDD (dB)
     - -26.6, 5.5
     - -27.9, 4.0
     - -24.9, 6.2
     - -28.3, 4.5
     - -24.8, 7.3
   * - loop_gain_min, Gm(R1 + R2)
     - 1.45
     - 1.70
     - 1.96
     - 1.14
     - 1.37
   * - loop_gain_max
     - 3.99
     - 4.69
     - 5.38
     - 3.14
     - 3.78
   * - pole_pre_mhz (MHz)
     - 695
     - 704
     - 473
     - 954
     - 623
   * - pole_att_mhz (MHz)
     - 1068
     - 1066
     - 779
     - 1361
     - 995
   * - thd_8ua_pct (%)
     - 0.047
     - 0.012
     - 0.087
     - 0.002
     - 0.079
   * - noise_pa_rthz (pA/rtHz)
     - 18.2
     - 17.7
     - 14.9
     - 21.8
     - 18.8
   * - agc_settle_ns (ns)
     - 2807
     - 2662
     - 2707
     - 2924
     - 2967

model_agreement is met at every corner, worst at ss_hot (0.85 dB). The
model reads about 0.25 dB above the transistors over most of the law, and
the difference grows towards VCTRL 0, where the gain is close to the
attenuator null and an error of 0.01 in k moves it by about 0.7 dB. The
pre-VGA pole at full gain is at least 473 MHz (ss_hot), so pre_pole is met.
Gm(R1 + R2) at the lowest gain is at least 1.14 (ff_cold), so loop_gain is
met. The model's loop gain leaves g_n out, and the stab bench's
differential return ratio, which includes it, reads less (+1.4 dB at tt and
-0.35 dB at ff_cold at VCTRL 0 in the same run).

The model gives no input pole, gate pole or OTA internal pole, so its
bandwidth at full gain (377 MHz at ss_hot) is far above the ac bench's
(241 MHz), and it must not stand in for the bandwidth row. Its THD is taken
from a dc transfer and is about half the thd bench's 10 MHz figure (0.047
against 0.098 % at tt). The noise leaves out the output loads and reads
18.2 against the noise bench's 19.2 pA/rtHz at tt.

5. AGC step
-----------

The AGC step settles within 1 dB in 2.7 to 3.0 us over the five corners. The
law's slope in dB per volt sets the loop gain, so the corner with the
steepest law settles first. The loop constants are the model's defaults and
are not tied to a receiver.

6. Long sweeps
--------------

``make model-sweeps`` runs the model bench at the five corners, then the
model's full control sweep (1 mV steps, 0 to VDD) from each corner's
parameters.toml, and then the thd bench on the transistors at tt for five
input levels. Its run on commit eb50c94 (working tree with documents only
changed) gave the model bench figures of section 4 to every printed digit.
The full control sweep of the model is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 14

   * - Figure, 1 mV steps
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - range_db (dB)
     - 32.1
     - 31.8
     - 31.1
     - 32.8
     - 32.1
   * - monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
   * - gain at VDD (dB)
     - 5.48
     - 3.96
     - 6.21
     - 4.47
     - 7.34

THD against the peak of the differential source current at tt is given in
the next table, on the transistors (thd bench, 10 MHz, VCTRL 0.853 V) and
from the model's a3_rel, scaled as the square of the source peak.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Source peak (uA)
     - Pin peak (uA)
     - Transistors (%)
     - Model (%)
   * - 2
     - 1.89
     - 0.0061
     - 0.0029
   * - 4
     - 3.78
     - 0.0244
     - 0.0117
   * - 8
     - 7.55
     - 0.0985
     - 0.0466
   * - 12
     - 11.3
     - 0.225
     - 0.1049
   * - 16
     - 15.1
     - 0.408
     - 0.1864

Both rise as the square of the level, but the model reads 2.1 to 2.2 times
low at every level. Its a3_rel is taken from a dc transfer, and the 10 MHz
tone adds distortion that the dc transfer does not see. Every run of the
target passed.

7. Planted faults
-----------------

Two planted circuit faults move a figure of the model, and the CI run of
commit eb50c94 caught both, as given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Patch
     - Slip
     - Caught by
   * - tests/faults/prevga_bypass_x.patch
     - the bypass capacitor of the NMOS gate battery (xcn) returned to x in
       place of s
     - pre_pole, 334 MHz at ss_hot (2 corners below 450 MHz)
   * - tests/faults/ota_bias_half.patch
     - the OTA reference sinks of the bias block (xmkop, xmkon) drawn at
       half width, so each OTA runs at half current
     - loop_gain, 0.61 at ff_cold (4 corners below 1)

The model block runs take their reference currents from the bias block, so
the second fault moves gm_att and with it the loop gain, while the whole
circuit's law and the model still agree (model_agreement 0.67 dB at tt on a
patched copy of the circuit before the last pre-VGA and mapper changes, run
with ``signoff sim``).
