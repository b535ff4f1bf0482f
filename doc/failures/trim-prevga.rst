Trim units in the pre-VGA copies
================================

1. Failure
----------

The gain trim was moved into the pre-VGA copies (xmpa, xmna, xmpb and xmnb
to oa and ob), a schematic block, so that the drawn attenuator keeps its
bandwidth. The coarse section was put in the copies and the fine section
in a split of the input current. With copies of the present length
(L 0.13 um), every step holds within 0.39 to 0.57 dB at four corners, but
at ff_hot the steps from code 3 to 4, 7 to 8 and 11 to 12 are 0.76 to
0.83 dB, because each coarse group moves the net dc into na and nb by an
amount that depends on the corner, and the gain follows that dc. Longer
copies, dc-only fingers in place of the groups that are off, and copies of
the replica references for the top group bring every step within 0.43 to
0.59 dB at the five corners, with code 8 at its gain and within its supply
budget at tt. Their gate load, however, takes the bandwidth at maximum gain
at ss_hot from 265.8 MHz to 226.4 MHz at code 8 and 184.8 MHz at code 15
with copies of 24 fingers of L 0.16 um, and further with longer ones. That
circuit was only run as one deck a code, with ideal sources for its bias
steps. No trim unit was added to the circuit.

2. Limits at code 8
-------------------

The circuit without trim gave the figures in the next table, with the
attenuator extracted. The gain at VCTRL 0.5 V is read as the trim search
reads it, from a differential dc input of +1 and -1 uA and the pin currents.

==================================== ============== ==================
Figure                               Bench, corner  Value
==================================== ============== ==================
bandwidth at maximum gain            ac, ss_hot     265.8 MHz
pre-VGA pole                         model, ss_hot  483.5 MHz
model agreement                      model, ss_hot  0.80 dB
supply current, VCTRL 0.5 V          supply, tt     1.196 mA
gain at VCTRL 0.5 V                  dc, tt         -10.59 dB
==================================== ============== ==================

The supply budget is 1.20 mA, so code 8 has 4 uA to spare.

3. Attempts
-----------

Every figure in this section is a whole-circuit dc run at VCTRL 0.5 V on a
copy of the ac bench's deck with the extracted attenuator. The change named
in the first column was made to the pre-VGA of both halves, and each code was
a deck of its own with the fingers of that code in place, so no switch and no
decoder was simulated.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
0. none                                         gain -10.59 dB (tt), -11.20 (ss_cold),
                                                -10.95 (ss_hot), -10.60 (ff_cold) and
                                                -10.20 dB (ff_hot)
1. one more finger on every copy, 5 in place    gain up 1.47 dB (ss_cold), 1.55 (tt,
   of 4 at the same density (N 0.5 um, P 2 um)  ss_hot), 1.54 (ff_cold) and 1.71 dB
                                                (ff_hot), against 1.94 dB of width; a
                                                copy finger is a 1.5 dB unit
2. copies of 16 narrower fingers (N 0.15 um,    code 8 at -9.58 dB (tt), 1.0 dB above
   the least width, P 0.5 um), replicas of 4    the copies of 4 fingers, at 1.199 mA;
   of the same, 9, 12, 16 and 21 fingers as     against 16 fingers the other counts
   coarse levels                                give -4.08 to -4.54, -1.98 to -2.24
                                                and +1.74 to +2.04 dB over the corners
3. fine section in the copy bias: the           +50 % of current gives +1.49 dB (tt),
   references of both replica servos (xmrn,     1.72 (ss_hot), 1.24 (ss_cold), 1.64
   xmrp) scaled together by an ideal            (ff_hot) and 1.29 dB (ff_cold); after
   controlled source                            a 2 dB coarse step the steps at codes
                                                3 to 4, 7 to 8 and 11 to 12 would be
                                                0.28 dB (ss_hot) to 0.76 dB (ss_cold)
4. every code in the copy bias, as in 3         half the current gives -2.38 (ff_hot)
                                                to -3.60 dB (ss_hot); 2.4 times gives
                                                +2.68 (tt) to +3.25 dB (ff_hot) at the
                                                other corners, and above 1.9 (ff_cold)
                                                and 2.15 times (ss_cold) the gain no
                                                longer follows the current smoothly,
                                                so codes 0 and 15 are out of reach
5. coarse section in copies of 20 fingers as    steps in the next table; code 8 at
   in 2 (replica references at 0.8), levels     -10.48 dB and 1.186 mA at tt, and
   of 11, 15, 20 and 27 fingers, the lowest     0.36 dB above row 0 at ff_hot
   with the copy bias 6.5 % up as in 3; fine
   section in the common-gate input, 19
   fingers of 0.5 um of which 3, 2, 1 or 0
   take their share of the input into vr
6. 5 with dc-only fingers on oa and ob, one     coarse steps up by 0.2 to 0.3 dB at
   P finger (gate gpr) with the top group and   every corner; codes 3 to 4, 7 to 8 and
   one N finger (gate gnr) for each group that  11 to 12 at 0.82, 0.82 and 0.69 dB
   is off below code 8                          (tt) and 0.98 to 1.00 dB (ff_hot)
7. 5 with an ideal source on oa and ob of the   codes 3 to 4, 7 to 8 and 11 to 12 at
   groups' P and N difference, (n - 20) times   0.65 to 0.70 dB (tt), 0.63 to 0.73
   a quarter of the difference of the replica   (ss_hot), 0.65 to 0.66 (ss_cold), 0.65
   references, for n fingers                    to 0.67 (ff_cold) and 0.79 to 0.89 dB
                                                (ff_hot); every other step 0.45 to
                                                0.53 dB
8. 7 at half that source                        the same steps at 0.59 to 0.63 dB (tt),
                                                0.52 to 0.56 (ss_cold) and 0.78 to
                                                0.86 dB (ff_hot)
9. 5 with copies and replicas at L 0.2 um       codes 3 to 4, 7 to 8 and 11 to 12 at
                                                0.48 (ss_cold) to 0.80 dB (ff_hot);
                                                with the source of 7 at 0.71 to 0.86 dB,
                                                each of the three within 0.08 dB over
                                                the corners; code 8 1.1 dB lower (tt)
10. copies at L 0.2 um of 18 fingers at code 8  every step 0.44 to 0.62 dB at the five
    (references at 16/18), levels of 11, 14,    corners, monotonic, codes 0 and 15 at
    18 and 23; below code 8 every group that    -3.95 to -4.04 and +3.37 to +3.51 dB;
    is off is replaced on oa and ob by as many  code 8 at -12.15 dB and 1.206 mA at tt,
    dc-only fingers (gates gnr and gpr), and    1.56 to 1.76 dB below row 0 over the
    the top group has copies of the replica     corners
    references (pref, nref) that take back its
    P and N difference; copy bias up 7.8 %
    (level 0), 5.4 % (level 1) and 6.4 %
    (level 3) as in 3; input split as in 5
11. 10 with 28 fingers at code 8 (references    every step 0.45 to 0.55 dB at the five
    at 16/28, xmrn at 0.91 of that), levels of  corners, monotonic, codes 0 and 15 at
    17, 22, 28 and 36, copy bias up 8.8 %       -3.92 to -4.01 and +3.38 to +3.42 dB;
    (level 0), 2.0 % (level 1) and 4.2 %        code 8 at -10.60 dB and 1.189 mA at tt,
    (level 3)                                   0.37 and 0.52 dB below row 0 at ss_cold
                                                and ss_hot; ac at ss_hot: bandwidth at
                                                maximum gain 192.2, 199.2 and
                                                156.8 MHz at codes 0, 8 and 15,
                                                against 265.8 MHz now
12. 11 at L 0.16 um with 24 fingers at code 8   every step 0.43 to 0.59 dB at the five
    (references at 16/24), levels of 15, 19,    corners, monotonic, codes 0 and 15 at
    24 and 31, copy bias up 1.5 % (level 0),    -3.97 to -4.01 and +3.36 to +3.46 dB;
    0.7 % (level 1) and 3.2 % (level 3)         code 8 at -10.54 dB and 1.188 mA at tt,
                                                -0.28 to +0.24 dB from row 0 at the
                                                other corners; ac at ss_hot: 214.1,
                                                226.4 and 184.8 MHz at codes 0, 8 and
                                                15
=============================================== ==========================================

The steps of attempt 5 are given in the next table, with codes 0 and 15
against code 8. The fine section of the input split gives its finger ratios
(0.53, 0.50 and 0.47 dB) within 0.03 dB at every corner, so the spread comes
from the coarse steps.

========= ============ ============ ============== =============
Corner    Code 0 (dB)  Code 8 (dB)  Code 15 (dB)   Steps (dB)
========= ============ ============ ============== =============
tt        -4.08        -10.48       +3.47          0.46 to 0.57
ss_hot    -4.04        -11.03       +3.44          0.45 to 0.57
ss_cold   -3.90        -11.18       +3.34          0.39 to 0.53
ff_hot    -4.50        -9.84        +3.72          0.45 to 0.83
ff_cold   -4.10        -10.34       +3.47          0.46 to 0.57
========= ============ ============ ============== =============

From 15 to 27 fingers, with the
input split at its code 8 setting, nb fell by 6.5 mV at tt, 9.0 mV at
ss_cold and 0.6 mV at ff_hot, because the N and P fingers of a group do not
carry the same current and their difference depends on the corner. A dc
current of 3 uA into each copy output at 27 fingers raised nb by 4.2 to
4.9 mV and the gain by 0.27 to 0.29 dB at all three corners, so the gain
follows nb by 0.06 to 0.07 dB/mV everywhere. That accounts for most of the
0.74 dB between the ff_hot and ss_cold gain from 15 to 27 fingers. A fixed
dc finger (attempt 6) moves every corner by the same amount and leaves the
spread. A source that follows the difference of the replica references
(attempt 7) brings four corners together, but ff_hot stays about 0.15 dB a
step above them, and halving the source (attempt 8) hardly moves ff_hot. A
copy finger also gave about 10 % more gain at ff_hot than at the other
corners in attempts 1 and 5.

Within one copy, gate-switched units add to its width, so a unit worth
0.5 dB at the lowest coarse level is worth half that at the highest (design
review, case 21). A search over integer fingers (base, three coarse groups,
and fine units of one and two sizes that grow with the coarse level), with
gain taken as width, gave a worst step at least 0.5 dB from 0.5 dB for
every even count up to 16 fingers at code 8, 0.20 dB with 20 and 0.16 to
0.18 dB with 22 to 34, so the fine section needs a ratio of its own, which
the input split gives.

4. Result
---------

The trim stays unbuilt. Attempt 12 meets the step rows at every corner,
holds the gain of code 8 at tt within 0.05 dB and draws 1.188 mA there, and
keeps the bandwidth row at codes 0, 8 and 15. It is still not a trim that
leaves code 8 as it was. Its copies (24 fingers of L 0.16 um in place of 4
of L 0.13 um) take 39 MHz of bandwidth at code 8 at ss_hot, and the gain of
code 8 moves by -0.28 to +0.24 dB at the other corners. Attempt 11 shows
that longer copies trade more bandwidth for a smaller corner spread.

Three parts carry over to the next design. The input split is an exact fine
section in front of the copies. Longer copies narrow the corner spread of a
coarse step, most of all with the dc held (0.26 dB in attempt 7 against
0.15 dB in attempt 9). And the dc that every coarse group moves into na and
nb must be held at every code, which dc-only fingers do below code 8 and
copies of the replica references do above it. The bias steps must become
gated units of the reference mirrors.

The code 8 circuit of attempt 12 (no switches, and the junction areas of the
new fingers estimated) was also run on the sign-off benches in place of the
pre-VGA. The pre-VGA pole at ss_hot rose to 538.5 MHz, because three input
fingers no longer load x, but model_agreement at ss_hot rose from 0.80 to
1.07 dB, past its 1 dB row. The supply bench gave 1.188 mA at tt and the ac
bench 226.4 MHz at ss_hot. THD, noise, the gate switches, the decoder and the
trim search were not run on attempts 5 to 12.
