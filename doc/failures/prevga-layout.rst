Drawn pre-VGA, wire on the signal and servo nodes
=================================================

1. Failure
----------

With the pre-VGA drawn and its extracted netlist in every whole-circuit
bench, the phase margin of the P battery servo at ss_cold falls from 50.2 deg
on the schematic to 43.7 deg, against the stability row's 45 deg. The N
servo falls from 71.8 deg to 57.8 deg and holds. The first drawings also
broke pre_pole and lost a third of the bandwidth at maximum gain. The
stability row is not met by the layout that has landed.

2. Cause
--------

Every net runs on a Metal2 bus in the one channel between the rows, and each
terminal reaches its bus by a vertical stub, so a net with terminals in both
rows carries the channel's height once for each of them. The servo input rp
(xrrp, 20 kOhm) and the replica gate gpr (xrpr, 20 kOhm) are high-impedance
nodes inside the P servo loop, and their poles come down toward its
crossover with every femtofarad. Removing the wiring of rp and gpr from the
extracted netlist, and nothing else, gave 52.7 deg. Removing only their
coupling to vshp and vshn (4 fF) gave 44.4 deg, and removing only their
capacitance to vss and vdd (7 fF) gave 45.1 deg.

The bandwidth at maximum gain follows the wiring on s, gn and gp. The
bottom plates of xcn and xcp are Metal5 squares of 21 um and, over the
channel, carried 14 to 18 fF each to the buses below them.

3. Attempts
-----------

The figures are whole-circuit benches with the attenuator and the pre-VGA
extracted: ac at ss_hot, stab at ss_cold and the model bench at ss_hot. The
schematic gave 265.8 MHz, 50.2 deg and a pre_pole of 483.5 MHz (c_x 38.0 fF).
The wiring is from ``signoff extract signoff/prevga.toml prevga``.

=============================================== ==========================================
Change                                          Result
=============================================== ==========================================
1. devices in netlist groups on two rows,       x 19.1 fF, s 51.9 fF, gn 24.4 fF, gp
   38 um rppd strips in the NMOS row, every     43.6 fF; pre_pole 384.1 MHz (c_x
   MIM over the channel, one track a net        47.8 fF), missed
   (41 tracks)
2. tracks shared where buses cannot meet, x     x 12.3 fF; pre_pole 466.0 MHz; ac
   devices (NMOS ones too) in the PMOS row      177.0 MHz
   next to xmcg and xmf
3. batteries as 3 segments of 12.665 um in      s 22.8 fF, gn 16.8 fF, gp 20.0 fF; ac
   the PMOS row beside the follower, bypass     217.0 MHz
   pair above the PMOS rail over the
   substrate, a strap from each top plate to
   s, an empty track under s
4. 3 with the bypass top plates joined on       s 20.9 fF; ac 220.2 MHz; pre_pole
   TopMetal2 and one strap to s                 533.7 MHz; stab 40.1 deg, missed
5. 4 with the servos beside the replica         vshn 23.1 fF, vshp 23.8 fF (about 40 fF
   copies and an empty track under vshn         before); stab 39.8 deg
6. 5 with each servo pair over its mirror       rp 12.5 fF, gpr 7.5 fF; stab 41.6 deg
7. servo NMOS devices, loads and battery        rp 15.1 fF, gpr 12.9 fF, cell 191 um
   sinks in the PMOS row                        wide; dropped
8. 6 with the battery sinks and xmrp in the     rp 12.9 fF, gpr 9.0 fF; ac 226.9 MHz;
   PMOS row, x, s, gp, gpr, rp and rn on the    pre_pole 569.2 MHz; stab 41.3 deg
   top tracks, s and gp with an empty track
   under them
9. 8 with rp and gpr each on a track of its     rp 12.3 fF, gpr 9.1 fF; dropped
   own between empty tracks
10. 8 with rp and gpr on two local tracks       rp 8.2 fF, gpr 7.6 fF; stab 43.8 deg;
    under the PMOS gate bars, the well ties     ac 214.4 MHz, because every PMOS stub
    0.6 um lower to make room                   grew by 0.6 um (in 2.4 fF more); dropped
11. 8 with rp alone on one local track          rp 8.1 fF, gpr 9.2 fF; stab 43.3 deg;
                                                ac 225.6 MHz
12. 11 with gpr on the same track up to         rp 8.1 fF, gpr 8.4 fF; stab 43.7 deg;
    xmpur, which joins it to a short bus on     ac 225.4 MHz; pre_pole 569.1 MHz;
    the channel for the gate of xmpr            landed
13. 11 with xmrp before the P servo's well      rp 8.1 fF, sap 11.0 fF (from 7.1 fF);
                                                dropped
14. 12 with xmpur and xmpr left of the          rp 8.3 fF, gpr 7.6 fF, cell 202 um
    copies and the N servo's tail and xmrn      wide; dropped
    past its well
=============================================== ==========================================

Checks that failed on the way and were fixed before the figures above:

- A far gate bar in an island with a strip to the rail touched that strip
  (M1.b, a short in the making). Such islands now take one gate net, and
  the pairs are split.
- The vdd link from the rail was placed beyond the rail's end (V1.c1).
- NMOS devices in the PMOS row lay more than 20 um from a substrate tie
  (LU.b). Each such group has its own tie.
- A TopMetal1 bridge across the gap between xcn and xcp (MIM.e). The bridge
  is on TopMetal2.
- xmtb (0.15 um) was drawn 0.3 um wide under its gate. Its diffusion is now
  narrowed between the contact pads.
- The first block bench read the -3 dB point of the impedance of x with VR
  from the bias block and vg1 from the mapper. The copies return their
  current to VR, and the reading (130 MHz, with a fitted C_x of 9.6 fF)
  meant nothing. With VR ideal and vg1 fixed at the mapper's level, as in
  the model bench, the bench agrees with the model's pre_pole.

4. Status
---------

The layout of attempt 12 has landed. It meets pre_pole and the bandwidth
row with margin and, as drawn, missed stability at ss_cold (43.7 deg). Most
of what is left on rp and gpr is their buses over the substrate and the
wells of the servo pairs (3.9 fF and 2.8 fF to vss).

5. Fix
------

The P servo's compensation xccp and its kick part xckp were made 1.29 times
larger (17.5 and 9.1 um square against 15.4 and 8 um), so the kicked level
of vshp is kept. The stab bench at ss_cold, on the extracted pre-VGA and
attenuator, reads 49.9 deg for the P servo and 49.9 deg as the least margin
of every loop. The cost is in the wake-up of the servo gates: on the
wakenodes bench at ss_hot and VCTRL 0, vshp settles at 126 ns and vshn at
134 ns, against 116 and 123 ns before the fix and 110 ns in the budget. The
wake rows are set by vg1 (228 ns at the same run) and read 200 ns either
way.
