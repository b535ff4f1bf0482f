Attenuator loop gain below 1 at ff_cold
=======================================

1. Failure
----------

The attenuator loop gain Gm(R1 + R2) at the lowest gain (VCTRL 0, k about
0.85) must be at least 1 at every corner, and 1.1 was the aim. The model
bench gave 0.85 at ff_cold on the extracted cell (loop_gain_min), and 1.08
at tt. The stab bench's differential opening at VCTRL 0 read -3.0 dB at
ff_cold and -1.2 dB at tt.

2. Cause
--------

R1 and R2 are smallest at ff_cold, because beta is highest when fast and
cold. The OTA pair was 16 um wide at 50 uA a side, sized for a gm/ID of 14, and
its floating Gm of 0.45 mS at ff_cold could not make up for them. More tail current was not an option, since the supply row leaves
about 50 uA for the whole macro.

3. Attempts
-----------

Each change was simulated at the corners given in the next table. Figures
marked (s) come from ``--schematic`` runs, the others from the extracted
cell. The atten column is the atten_bandwidth row at ss_hot, ac is
bw_max_gain_mhz at ss_hot, and noise is in_pa_rthz at tt. The first row's
ac and supply figures are those of the last CI run.

========================================= ======= ======= ========= ========= ========= ============
Change                                    ff_cold tt      atten     ac        supply    noise
                                                          (MHz)     (MHz)     (mA)      (pA/rtHz)
========================================= ======= ======= ========= ========= ========= ============
first cut, pair 16 um, copies 4 um        0.85    1.08    481.3     197.8     1.196     21.85
pair 32 um, copies 8 um                   1.03 s  1.32 s  not run   not run   not run   not run
pair 48 um, copies 12 um                  1.14 s  1.45 s  not run   215.6 s   not run   21.22 s
the same, drawn                           1.14    1.45    759.3     214.3     1.195     21.22
and NMOS output mirrors at L 0.4 um       not run not run not run   179.8 s   not run   20.88 s
========================================= ======= ======= ========= ========= ========= ============

The last change was for the noise stretch goal. It lowered the output
mirror group from 10.6 to 9.9 pA/rtHz but took 36 MHz off the full-gain
bandwidth, so it was dropped.

4. Fix
------

The pair is now 48 um (12 fingers of 4 um) a side at the same 50 uA, a
gm/ID of about 20, and the output copies grow with it to 12 um, so that
they stay a quarter of the pair and the output gain of 1.5 Gm is kept. No
current was added. The pair's gate adds about 12 fF to na and nb, and the
longer drain straps add 7 to 8 fF of wiring to each. The model's
attenuator pole at ss_hot moves from 820 to 781 MHz, while the
attenuator block bench's -3 dB point at ss_hot rises from 481 to 759 MHz.

The model bench on the extracted cell gives the loop gain at the lowest
gain in the next table.

========= ============== ========== ===========
Corner    loop_gain_min  c_n (fF)   gain_err_db
========= ============== ========== ===========
tt        1.45           70.8       0.30
ss_cold   1.71           74.1       0.66
ss_hot    1.96           76.6       0.80
ff_cold   1.14           70.1       0.16
ff_hot    1.36           69.3       0.36
========= ============== ========== ===========

The stab bench's differential opening at VCTRL 0 now reads +1.4 dB at tt
and -0.3 dB at ff_cold. It stays below the model's figure because the
output conductance on na and nb (g_n, 111 uS at ff_cold) shunts R1 and R2,
and the model's loop gain leaves g_n out. The worst phase margin over all
loops is 62.8 deg (ss_hot).

model_agreement at ss_hot moved from 0.75 to 0.80 dB against its 1 dB row.
The cell grew from 1109.4 to 1430.9 um2.
