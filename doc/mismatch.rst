Gain range under mismatch
=========================

1. Mechanism
------------

The worst samples of the gain_range_mismatch row are set by the mapper, not by
the transresistors. Mismatch in the mapper moves k by the same factor along the
whole control range. Near k = 0.85 the attenuator term (1 - k)/(1 + k) is
steep (d ln A/d ln k is -7.1 at k = 0.85 and -1.4 at k = 0.2), so a k that is
too low raises the gain at VCTRL 0 far more than at 1.0 V and the span
shrinks. A k that is too high moves the low end towards the null at k = 1,
where the law bends away from its line and the 1.5 dB window is cut short.

The mapper sets k by forcing equal drops across its two replica cells. The
drop across the R2 replica is I0 R2, about 15 mV at tt, so an input offset
Vos of the servo amplifier gives a relative error of k of Vos/15 mV. The
servo's folded-cascode sinks (xass1, xass2, 2 um by 2 um) and PMOS loads
(xasl1, xasl2, 4 um by 1 um) carry more current than the pair and add most
of that offset. The second source is xmps, a single 1 um by 0.5 um PMOS in
weak inversion, whose current is copied eight times into the k I0 replica
by xmik.

In sample 8 of the circuit of the last sign-off run (commit 573a3dc) the
mapper puts k at 0.658 instead of 0.850 at VCTRL 0 and at 0.134 instead of
0.189 at 1.0 V. The gain at VCTRL 0 rises from -30.4 to -19.6 dB and the gain
at 1.0 V from 2.4 to 6.6 dB, so range_db falls from 32.8 to 25.8 dB. The R1
and R2 cells of both stages agree with the mapper replica to within 0.04 in k
in that sample, and switching off their mismatch moves range_db by less than
0.3 dB.

2. How the samples are drawn
----------------------------

For a row with samples, signoff writes one deck a sample with the kit's
mismatch sections (``mos_tt_mismatch``, ``res_typ_mismatch``,
``cap_typ_mismatch``) and ``.option seed=N``, where N is the sample number.
The kit's sg13_lv wrapper draws four numbers for every instance when the
netlist is expanded, in netlist order. The one-sigma values are given in
the following table.

============ ========================== ==========================
Parameter    sg13_lv_nmos               sg13_lv_pmos
============ ========================== ==========================
delvto       3.9 mV/sqrt(W L/um^2)      2.2 mV/sqrt(W L/um^2)
factuo       0.5 %/sqrt(W L/um^2)       0.33 %/sqrt(W L/um^2)
w            4 nm, absolute             4 nm, absolute
l            2 nm, absolute             2 nm, absolute
============ ========================== ==========================

Fingers and m share one draw. Each rppd draws three numbers of deviations
(sheet resistance, width, length).

The kit's own switch, ``mm_ok=0`` on an instance, skips that instance's draws.
Every later instance then takes a different number from the sequence, so the
run is a different sample and cannot show the effect of one device. The same
happens when a sigma is scaled to zero inside ``agauss``. The runs below
therefore use scratch copies of the kit's wrappers
(``build/helper-xmm/models/``) in which every deviation is multiplied by an
instance parameter ``mmg`` after the draw, so the draw is always taken. The
scratch spice copies (``build/helper-xmm/ablate/spice_*``, made by
``make_spice.py``) pass ``mmg`` from a global parameter for each group or, in
the mapper, for each device. With every ``mmg`` at 1 the copies reproduce the
signoff figure of each sample to all printed digits (sample 18 of the clamped
circuit, 25.44898 dB), and with every ``mmg`` at 0 they reproduce the nominal
run (32.08009 dB).

3. Testbench
------------

``build/helper-xmm/bench/gainlaw_dc.sp`` replaces the 101 cold .ac points of
the gainlaw testbench by two dc sweeps of VCTRL from 0 to 1.0 V in 10 mV
steps, with differential input currents of +0.5 uA and -0.5 uA. The gain is
the difference of the output currents over the difference of the input
currents, so every DC offset cancels, and ``gainlaw_dc_post.py`` passes it to
the project's range_db and monotonic measurements. A sample takes 5 s instead
of about 200 s. The two testbenches agree as shown in the next table (clamped
circuit, tt).

=============== ============= ==================
Run             .ac at 1 MHz  dc sweep
=============== ============= ==================
no mismatch     32.0797 dB    32.0801 dB
sample 8        27.7942 dB    27.7946 dB
=============== ============= ==================

The scratch configuration ``build/helper-xmm/xmm.toml`` includes the locked
limits and names this testbench gainlaw, so that signoff judges the
gain_range_mismatch row on it.

4. Groups and devices
---------------------

The next table gives range_db of sample 8 of the signed-off circuit with the
mismatch of one group switched off (``python3 run_sample.py 8 DIR
spice=spice_head all=1 GROUP=0`` in ``build/helper-xmm/ablate``).

=============================================== ==============
Mismatch switched off                            range_db (dB)
=============================================== ==============
none (signoff sample 8)                          25.77
every device (nominal)                           32.79
mapper, every device                             32.39
mapper replica cells xrep1, xrep2                25.48
R1 and R2 of both attenuators                    25.56
R1 of both pre-VGA halves                        25.70
pre-VGA output copies (xmpa, xmna, xmpb, xmnb)   26.95
other pre-VGA devices                            25.57
OTA pair                                         25.76
OTA quarter copies                               25.82
OTA output mirrors                               25.63
bias block (VR, x common-mode loop, sinks)       25.75
=============================================== ==============

With every device off except one mapper device (``all=0 map=1 mapdev=0
xDEVICE=1 probe=1``), the devices that move k at VCTRL 0 most are listed in
the following table. Their shifts add up to the -0.19 of the full sample.

=========== =============================== ============ ==============
Device      Job                             k at 0 V     range_db (dB)
=========== =============================== ============ ==============
xass2       servo sink, a1 side             0.732        27.48
xmps        k I0 source, copied by xmik     0.753        28.90
xasl1       servo load                      0.813        30.76
xasl2       servo load                      0.831        31.68
xass1       servo sink, a2 side             0.883        32.74
xasp1       servo pair                      0.878        32.46
xasp2       servo pair                      0.872        32.62
=========== =============================== ============ ==============

Over the 20 samples of the clamped circuit, k at VCTRL 0 spreads from 0.670
to 1.006 (sigma 0.087), against the 0.01 of the mapper_law budget. With the
mapper's mismatch off the worst sample rises from 25.45 to 29.38 dB, and with
the servo and xmps off to 28.08 dB. The R1/R2 cells, the pre-VGA copies and
the bias block each move the worst sample by less than 1 dB.

5. Size change
--------------

Four size changes were run on the 20 samples of the clamped circuit
(``run_sample.py N DIR spice=spice_VARIANT probe=1``). The results are given
in the next table.

============================================== =========== ========== =============
Change                                         worst (dB)  mean (dB)  sigma of k(0)
============================================== =========== ========== =============
none                                           25.45       29.18      0.087
servo sinks 4u/4u, loads 8u/2u                 27.21       30.02      0.065
xmps 2u/2u ng=2, xmik 16u/2u ng=16             25.64       29.21      0.089
both                                           27.43       30.11      0.062
R1 and R2 devices 2u/1u (four times the area)  25.21       29.35      0.093
============================================== =========== ========== =============

Longer and wider transresistor devices do not help, and neither does the
longer xmps pair on its own. The servo change is the only one that helps. On
the present circuit through signoff it raises the worst sample as shown
below.

=============================== ===================== =====================
Figure                          present mapper        servo change
=============================== ===================== =====================
worst sample                    25.66 dB (sample 4)   27.01 dB (sample 14)
sample 4                        25.66 dB              27.33 dB
sample 14                       25.78 dB              27.01 dB
range_db without mismatch       32.27 dB              32.81 dB
supply current, tt              1.196 mA              1.199 mA
bandwidth, ss_hot, VCTRL 1.0 V  198.1 MHz             199.8 MHz
mapper k_err_max, ff_hot        0.0084                0.0099
mapper wake-up, VCTRL 0, tt     545 ns                922 ns
=============================== ===================== =====================

The change costs no current and no bandwidth. It moves k at VCTRL 0 up by
0.008 at every corner, because the larger sinks do not carry exactly the
current of the 2 um by 2 um vbn diode, which leaves k_err_max at 0.0099
against 0.01 at ff_hot. It also slows the mapper wake-up at VCTRL 0 from
545 to 922 ns at tt. The change should therefore be taken with the new servo
that the wake-up needs, built from units of the vbn diode's own geometry.
For a worst sample of 28 dB the input offset of the servo must stay below
about 0.5 mV (one sigma) against the 15 mV replica drop, or the drop must be
raised.

The change, against the present mapper, is:

.. code-block:: diff

   -xass1  asf1 vbn  vss  vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
   -xass2  asf2 vbn  vss  vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
   +xass1  asf1 vbn  vss  vss  sg13_lv_nmos w=4u   l=4u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
   +xass2  asf2 vbn  vss  vss  sg13_lv_nmos w=4u   l=4u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
   -xasl1  asg1 ash1 vdd  vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
   -xasl2  asg2 ash1 vdd  vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
   +xasl1  asg1 ash1 vdd  vdd  sg13_lv_pmos w=8u   l=2u   as=2.72p ad=2.72p ps=16.7u pd=16.7u
   +xasl2  asg2 ash1 vdd  vdd  sg13_lv_pmos w=8u   l=2u   as=2.72p ad=2.72p ps=16.7u pd=16.7u

6. Decision
-----------

Sections 1 to 5 describe the mapper with one replica cell a side. The
mapper now has a chain of three xres cells a side, so the replica drop is
52 to 76 mV at the same I0 and a servo offset moves k a third as much. Its
servo sinks (2 um by 8 um) and loads (4 um by 2 um) are long for offset,
and its tail follows k I0 (document "Duilex control mapper"). With it,
``signoff sim signoff/duilex.toml gainlaw --corner tt -j 2`` on the 20
fixed-seed samples gave a worst gain_range_mismatch of 27.24 dB (sample 20),
against 25.66 dB before, and every sample is monotonic from 0 to VDD. The
gain at VCTRL 0 spreads from -38.7 to -21.4 dB over the samples. On 20
seeded decks of the mapper block testbench, k at VCTRL 0 spreads from 0.771
to 0.970 (sigma 0.052), against 0.676 to 0.997 (sigma 0.107) for the
one-cell mapper on the same seeds, and k at VCTRL 1.0 V from 0.175 to 0.254
(sigma 0.022). Those decks are scratch copies of the block testbench,
because signoff runs the mapper bench without samples, so their draws
differ from the whole-circuit samples.

No sample now reaches the attenuator null, so the spread of k under
mismatch is no longer an open item. With the wider OTA pair, the quieter
pre-VGA and the mapper's start-up aids, the CI run of commit eb50c94 gave a
worst gain_range_mismatch of 25.62 dB (sample 8, 1.6 dB of margin), a
spread of 25.62 to 33.84 dB, and monotonic = 1 in every sample. Its gain at
VCTRL 0 spreads from -41.8 to -20.7 dB. The draws of that run differ from
the run above, because the new devices take numbers from the sequence
ahead of later ones.

7. Commands
-----------

Every figure above was made by one of the following commands, from the
project's root. The scratch configuration, testbench copies, kit-wrapper
copies and scripts under build/helper-xmm/ were made for this analysis and
are not part of the project, so these runs cannot be repeated from a clone. The sample numbers of the present circuit differ from those
of the last sign-off run, because the k floor device and the output mirror
units added draws ahead of later devices.

================================== ================================================================================
Figure                             Command
================================== ================================================================================
present mapper, 20 samples          ``signoff sim build/helper-xmm/xmm.toml gainlaw --corner tt --samples 20 -j 1``
servo change, 20 samples            ``signoff sim build/helper-xmm/xmm.toml gainlaw -D spice=build/helper-xmm/spice_servo --corner tt --samples 20 -j 1``
bandwidth at ss_hot                 ``signoff sim build/helper-xmm/xmm.toml ac [-D spice=...] --corner ss_hot --at vctrl=1.0 --samples 0``
supply at tt                        ``signoff sim build/helper-xmm/xmm.toml supply [-D spice=...] --corner tt --samples 0``
mapper law and wake-up              ``signoff sim build/helper-xmm/xmm.toml mapper [-D spice=...] --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``
.ac reference                       ``ngspice -b run.sp`` in ``build/helper-xmm/acref/SAMPLE``, the signoff deck with the gainlaw control block
groups, devices, variants           ``python3 run_sample.py SEED DIR spice=... [probe=1] GROUP=0|1`` in ``build/helper-xmm/ablate``
================================== ================================================================================
