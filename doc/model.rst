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
input-referred noise is in_pre and in_att/|pre-VGA gain| added in power.

The AGC step closes an integrating loop (3.3e4 V/s per dB of error) around
the law, with a one-pole detector of 100 ns on the output level in dB. The
input rises by 20 dB, centred on the law, and the step is settled once the
output stays within 1 dB of its reference.

2. Parameters
-------------

The model bench (python/duilex/modelbench.py, bench ``model`` of
signoff/duilex.toml) takes every parameter from block runs at the corner
that signoff gives it. Its decks include the corner's header and cells from
signoff, so the attenuator is the netlist extracted from its layout, and
each deck runs on one thread. A corner takes about 16 s. The next table
gives the source and the fit of each parameter.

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

The next table gives the parameters that the run
``signoff sim signoff/duilex.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0 -j 2`` wrote into parameters.toml, on the working tree after
commit 75f4687.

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
     - 0.348
     - 0.433
     - 0.356
     - 0.325
     - 0.248
   * - beta (mA/V2)
     - 0.714
     - 0.916
     - 0.521
     - 0.894
     - 0.519
   * - beta_ratio
     - 1.000
     - 1.000
     - 1.000
     - 1.000
     - 1.000
   * - k0
     - 0.848
     - 0.845
     - 0.848
     - 0.847
     - 0.850
   * - k_slope (1/V)
     - 0.648
     - 0.682
     - 0.683
     - 0.616
     - 0.617
   * - k_floor
     - 0.201
     - 0.200
     - 0.202
     - 0.201
     - 0.202
   * - gm_pre (mS)
     - 0.773
     - 0.765
     - 0.684
     - 0.862
     - 0.774
   * - g_x (uS)
     - 10.3
     - 11.0
     - 10.2
     - 11.2
     - 10.2
   * - c_x (fF)
     - 39.6
     - 38.7
     - 39.5
     - 40.1
     - 40.5
   * - gm_att (mS)
     - 0.406
     - 0.447
     - 0.365
     - 0.446
     - 0.367
   * - c_out
     - 1.078
     - 0.927
     - 0.997
     - 1.177
     - 1.252
   * - g_n (uS)
     - 112.4
     - 128.2
     - 127.5
     - 113.1
     - 107.1
   * - c_n (fF)
     - 63.9
     - 66.9
     - 70.1
     - 63.2
     - 62.8
   * - a3_rel (1/mA2)
     - -31.7
     - -9.8
     - -43.9
     - 6.9
     - -48.5
   * - in_pre (pA/rtHz)
     - 17.0
     - 17.2
     - 13.8
     - 20.0
     - 16.4
   * - in_att (pA/rtHz)
     - 45.6
     - 46.8
     - 49.8
     - 44.6
     - 45.2

About half of g_n is the output conductance of the pre-VGA copy (63 uS at
tt). The slope of k follows 0.28 V/VR, as the mapper note describes.

4. Agreement and budgets
------------------------

The same run swept the whole circuit's gain law by continuation (two dc
sweeps of VCTRL over 49 points with a differential dc step of 2 uA and
-2 uA). gain_err_db is the largest |model - transistor| over the
transistor law's whole range_db window (the widest window of at least
200 mV that stays within 1.5 dB of its line), not over a 24 dB part of it.
The row model_agreement holds it at 1 dB, and the project's row pre_pole
holds the pre-VGA pole at 450 MHz. The figures are given in the next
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
     - 0.26
     - 0.57
     - 0.75
     - 0.17
     - 0.37
   * - transistor window (V)
     - 0 to 1.075
     - 0 to 0.998
     - 0 to 0.974
     - 0 to 1.129
     - 0 to 1.129
   * - transistor span in window (dB)
     - 32.3
     - 32.0
     - 31.4
     - 32.8
     - 32.3
   * - model range_db (dB)
     - 32.3
     - 31.8
     - 31.1
     - 33.0
     - 32.3
   * - model gain at VCTRL 0, VDD (dB)
     - -27.7, 4.5
     - -28.6, 3.2
     - -25.8, 5.3
     - -29.5, 3.4
     - -25.9, 6.4
   * - loop_gain_min, Gm(R1 + R2)
     - 1.08
     - 1.21
     - 1.47
     - 0.85
     - 1.07
   * - loop_gain_max
     - 2.96
     - 3.31
     - 4.02
     - 2.31
     - 2.92
   * - pole_pre_mhz (MHz)
     - 702
     - 711
     - 479
     - 962
     - 632
   * - pole_att_mhz (MHz)
     - 1114
     - 1111
     - 820
     - 1404
     - 1044
   * - thd_8ua_pct (%)
     - 0.051
     - 0.016
     - 0.070
     - 0.011
     - 0.078
   * - noise_pa_rthz (pA/rtHz)
     - 19.9
     - 20.2
     - 16.3
     - 23.6
     - 18.9
   * - agc_settle_ns (ns)
     - 2795
     - 2669
     - 2704
     - 2911
     - 2945

model_agreement is met at every corner, worst at ss_hot (0.75 dB). The
pre-VGA pole at full gain is at least 479 MHz (ss_hot), so pre_pole is met.
Gm(R1 + R2) at the lowest gain is 0.85 at ff_cold, below the budget of 1,
and no row holds it. The model's loop gain leaves g_n out, and the stab
bench's differential return ratio, which includes it, reads less (-1.2 dB at
tt in the README's run).

The model gives no input pole, gate pole or OTA internal pole, so its
bandwidth at full gain (387 MHz at ss_hot) is far above the ac bench's
(198 MHz), and it must not stand in for the bandwidth row. Its THD is taken
from a dc transfer and is lower than the thd bench's 10 MHz figure (0.15 %
at tt). The noise leaves out the output loads and agrees with the noise
bench (21.9 pA/rtHz at tt) within 10 %.

5. AGC step
-----------

The AGC step settles within 1 dB in 2.7 to 2.9 us over the five corners. The
law's slope in dB per volt sets the loop gain, so the corner with the
steepest law settles first. The loop constants are the model's defaults and
are not tied to a receiver.

6. Long sweeps
--------------

``make model-sweeps`` runs the model bench at the five corners, then the
model's full control sweep (1 mV steps, 0 to VDD) from each corner's
parameters.toml, and then the thd bench on the transistors at tt for five
input levels. The model bench's figures in its run were those of section 4.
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
     - 32.3
     - 31.8
     - 31.1
     - 33.0
     - 32.3
   * - monotonic
     - 1
     - 1
     - 1
     - 1
     - 1
   * - gain at VDD (dB)
     - 4.54
     - 3.18
     - 5.33
     - 3.44
     - 6.39

THD against the peak of the differential source current at tt is given in
the next table, on the transistors (thd bench, 10 MHz, VCTRL 0.881 V) and
from the model's a3_rel.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Source peak (uA)
     - Pin peak (uA)
     - Transistors (%)
     - Model (%)
   * - 2
     - 1.89
     - 0.0071
     - 0.0032
   * - 4
     - 3.78
     - 0.0285
     - 0.0127
   * - 8
     - 7.55
     - 0.115
     - 0.051
   * - 12
     - 11.3
     - 0.260
     - 0.115
   * - 16
     - 15.1
     - 0.466
     - 0.204

Both rise as the square of the level, but the model reads 2.2 to 2.3 times
low at every level. Its a3_rel is taken from a dc transfer, and the 10 MHz
tone adds distortion that the dc transfer does not see. Every run of the
target passed.

7. Planted fault
----------------

tests/faults/prevga_bypass_x.patch returns the bypass capacitor of the NMOS
gate battery (xcn) to x in place of s. On a patched copy the model bench
read pole_pre_mhz of 503 MHz at tt and 343 MHz at ss_hot, so pre_pole fails
at ss_hot, while model_agreement stays met (0.75 dB).
