Duilex control mapper
=====================

1. Design
---------

The mapper turns the ground-referred control voltage VCTRL into the gate
voltage VG1 of every R1 transresistor, so that k = R2/R1 follows
k = 0.85 - 0.65 VCTRL/1.0 V down to a floor of 0.20, which holds k at the
end of the law for every VCTRL up to VDD. It drives VG2, the gate of every R2,
to VDD.

The ratio is set on triode replicas of the transresistor cell. A chain of
three xres cells with their gates on VG2 carries a current I0 of 15 uA, and a
chain of three cells with their gates on VG1 carries k I0. A servo amplifier
drives VG1 until the two drops are equal, which makes R2/R1 = k. The chain
triples the drop and the servo's error signal at the same current, so the
servo offset matters three times less. The drop is about 52 mV at ss_cold and
76 mV at ss_hot. Both chains return to a node m, and a second loop holds the
mean of the R2 chain terminals at VR. Each chain is therefore centred on VR,
the same bias as the cells in the amplifier, and its chord resistance matches
the small-signal resistance there to within 0.002 in k at the floor. The
centring amplifier uses two input pairs with their own tails, a2 against VR
and m against VR, whose odd transfer puts the mean exactly on VR. A single
pair with both terminals on one side weights the lower gate more, and at the
drop of a chain of four cells it held the mean 19 mV above VR.

VCTRL enters through an on-chip rppd resistor Rv of 0.41 MOhm and an NMOS
switch into a node q3, which a third loop holds at VR. A resistor Rsk from q3
to VSS and a PMOS source xmps complete the node, so xmps carries
Ips = VR/Rsk + (VR - VCTRL)/Rv. xmps has two 1 um fingers, and four times
its current (eight fingers) feeds the R1 replica, together with a fixed
floor source xmfl of VR/R0. The unit current
I0/5 is VR/R0, forced by a fourth loop across a resistor R0 of the same rppd
type. Hence

    k = 0.20 + (4 R0/(5 VR)) Ips
      = 0.20 + (4 R0/5) (1/Rsk + 1/Rv) - 0.65 (VCTRL/1.0 V)(0.28 V/VR)

with Rv/Rsk = 2.57 and R0/Rv = 0.228, which gives 0.85 at VCTRL 0 and puts
Ips at zero at VCTRL 1.0 V. R0 is drawn 1 percent longer than this ratio
(185.3 um), which centres k at VCTRL 0 against the small errors of the
chained replica and the servo. Rv in this expression includes the 10 kOhm VCTRL
source and the switch. The spread of rppd cancels in every term. The slope is
referenced to VR, so it scales with 0.28 V/VR, while k at VCTRL 0 does not
depend on VR.

Ips comes from a PMOS and cannot go negative. Above the end of the law
xmps turns off, the VCTRL loop saturates with q3 above VR, and the R1 replica
carries the floor source alone, so k stays at 0.20 up to VCTRL = VDD. Any
slope that is left there (xmps in weak inversion near the knee) lowers k,
so the gain stays monotonic. The floor source is two 1 um fingers of the
unit source's own geometry.

VR comes from the bandgap reference of the bias block, 0.279 to 0.281 V over
the corners and within 0.46% over supply and temperature, so the law's slope
no longer follows the supply. The mapper bench takes VR and its own 10 uA
from the bias block and reads k at 1.14, 1.20 and 1.26 V at every corner.
With Rv at its nominal value k at VCTRL 1.0 V read 0.2104 at ff_hot and
1.26 V, 0.0104 above the law, because xmps leaves strong inversion near the
floor, so Rv is 1% short, which lowers k at 1.0 V by about 0.0065.

Every current that sets k is a PMOS copy built from 1 um fingers of one
length. The copies into the chains have their drains 26 to 37 mV above VR,
while xmu and xmps sit at VR, but both ratios lose the same 0.26 percent and
k does not move. NMOS copies are kept out of the ratio, because an
sg13_lv_nmos at 0.28 V drain changes its current by 0.5 to 0.9 percent for
10 mV of drain voltage.

The gain of the replica seen from VG1 is the drop over the overdrive of the
R1 cells, about five times higher at k = 0.20 than at k = 0.85. The servo's
tail and half of each of its folded sinks are therefore copies of k I0 (half
a pg finger and four pv fingers, 0.75 uA plus 2 Ips), so its gm follows k.
The fixed part of the folded branch is 1 uA, and the sinks (2 um by 8 um)
and loads (4 um by 2 um) are long because they set most of the servo offset
at the low tail current of the floor. At VCTRL 0 VG1 sits 64 to 75 mV below
VDD and the output device xmo is in triode, so after the start so1 returns to
its level on the servo's small-signal current alone. xmo (3 um by 0.5 um),
its sense copy and the clamp follower on so1 are kept small for that
reason.

The four loops use folded-cascode amplifiers with PMOS inputs near 0.28 V.
The sinks of the unit and VCTRL amplifiers carry 3 uA against their 2 uA
tails, so the folded node cannot float up and kick the output through the
compensation capacitor when the pair is fully steered at start-up.
In the servo, VCTRL and unit loops the compensation capacitor returns to the
folded node of the amplifier (current-buffer compensation). A plain Miller
capacitor failed on the VCTRL loop, where xmps carries only a fraction of a
microampere near the top of the law and the right-half-plane zero falls
inside the loop. The centring loop
keeps a plain Miller capacitor, because its output device carries about 20 uA
and the same capacitor on the folded node left it with 14 deg.

Three start-up aids keep the wake-up short. While the inner loops start,
the R1 chain is off, a1 runs to VDD and the servo would drive so1 down to
about 0.1 V, from where it took 120 to 150 ns to recover. A sense copy of the
output device xmo, a third of its width, works against a 4 uA sink, so its
drain scl trips when xmo carries about 12 uA, three times its operating
current, at every corner. scl then lifts so1 through an NMOS source follower
from VDD. At the operating point scl sits 0.6 V below so1 and the follower
leaks nothing into the servo output. A diode from a1 to a2 keeps a1 within
one VGS of a2 while the chain is off, and it sits at zero volts at balance.

The VCTRL loop is held at start-up. A node rdy is precharged while en is low
and falls once a copy of vbn beats a weak pull-up, 30 to 40 ns after en. Until
then the folded node a3f2 is held at VSS, because the amplifier tail reaches it
before its sinks and q3 would follow it through the compensation capacitor.
rdy also starts a 2 uA ramp on a 3.5 um square capacitor, and pv is held at
VDD and q3 switched to vr until the ramp has fallen (47 ns after en at
ss_hot), by which time VR has recovered from the dip of the bias start-up. q3 is therefore
released at VR with Ips at zero, and the loop only has to pull it up. The
switch on q3 opens one inverter after pv is released, so q3 is never free
while pv is held. Every hold device is driven from an inverter, so its gate
sits at VSS after start-up. A second NMOS in the switch, gated by en, keeps vr
free of Rsk while the mapper is off. While pv is held, k sits on its floor
and two more pg fingers add 3 uA to the servo's tail and to its sinks, so
VG1 slews to its level at the floor on five times the 0.75 uA tail. The boost ends with the hold, because a faster servo at the
floor rings (31 deg with a tail of 1.5 uA at ss_hot).

2. Ports
--------

The subcircuit is ``mapper vdd vss vctrl vr ib en vg1 vg1r vg2 pv pvs pg pgu
nm nmg``. The ports are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - Port
     - Function
   * - vdd, vss
     - Supply, 1.14 to 1.26 V.
   * - vctrl
     - Control input, 0 to VDD (the law on 0 to 1.0 V). It is a resistive
       input of about 0.41 MOhm to a node at VR, opened by a switch when en
       is low. The pin current is about (VCTRL - VR)/0.41 MOhm, from -0.68
       to +1.76 uA at 1.0 V, and slightly less above the end of the law,
       where q3 rises.
   * - vr
     - VR reference, 0.28 V. It feeds only amplifier gates and carries no
       DC current.
   * - ib
     - Bias input. The bias block sinks 10 uA out of this pin from a PMOS
       diode (W 4 um, L 0.5 um) inside the mapper.
   * - en
     - Enable, CMOS level, high enables.
   * - vg1
     - Servo output to every R1 gate. It is pulled to VSS when en is low.
   * - vg1r
     - Gate of the R1 replica. The level above ties it to vg1. A stability
       testbench breaks the servo loop here.
   * - vg2
     - Gate of every R2, VDD when enabled and VSS when disabled.
   * - pv, pvs
     - Output of the VCTRL amplifier and gate of xmps. The level above ties
       them, and the stability testbench opens the VCTRL loop here.
   * - pg, pgu
     - Output of the unit amplifier and gate of xmu, tied above, where the
       unit loop is opened.
   * - nm, nmg
     - Output of the centring amplifier and gate of xmm with its Miller
       capacitor, tied above, where the centring loop is opened.

The slope assumes the 10 kOhm VCTRL source of the Duilex testbenches, which
adds to Rv, so a source of another resistance moves the slope and the knee by
its difference over 0.41 MOhm (2.4 percent for 0 Ohm).

3. Supply current
-----------------

The current from VDD is given in the next table, simulated at VCTRL 0.5 V and
tt unless stated, on the circuit before the floor of k was built. The floor
raised I0 from 12 to 15 uA and added the 3 uA floor source, and the mapper
then drew 73.9 uA at tt. The replica chains, the servo whose tail follows k
and the stronger inner amplifiers raise this to 77.9 uA, and the start-up aids
(the sense copy of xmo and the pull-up of rdy) to 80.7 uA (mapper testbench).
xmps in two fingers doubles Ips, and the mapper now draws 81.3 uA at tt
(mapper testbench, run of ``make check`` on commit 846fabc).
The whole circuit draws 1.203 mA at tt (supply testbench). The branch
currents other than the bias line and the total are from the circuit before
the bias line was doubled. The copies of ib with a length other than that of the ib
diode carry 10 to 15 percent above their nominal value.

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Branch
     - Current (uA)
   * - ib diode
     - 10
   * - bias for the cascodes and sinks (three branches)
     - 12 (nominal, not simulated)
   * - four amplifier input stages with their folded branches
     - 21.6
   * - servo output stage
     - 6.9
   * - unit current and R2 replica (3 + 12)
     - 15.0
   * - xmps and R1 replica (0.8 + 6.3)
     - 7.1
   * - total
     - 69.5
   * - total over the five corners
     - 64.9 to 74.5

With en low and the ib sink off the mapper drew 1.7 nA from VDD, 56 pA from
vctrl and 3 pA from vr (tt, VCTRL 1.0 V) before the start-up aids were added.
With them, the whole circuit draws 0.04 uA at 27 C and 0.37 uA at 85 C when
disabled (supply testbench, tt).

4. Simulated performance
------------------------

The mapper testbench measures k on a separate pair of xres cells, one with its
gate on vg2 and one on vg1, each driven by a 1 nA ac test current at its
operating point. The results at the five corners are given in the following
table (tt is 1.20 V and 27 C, ss 1.14 V, ff 1.26 V, cold -20 C, hot 85 C, with
the worst resistors and capacitors at ss and the best at ff), from
``signoff sim signoff/duilex.toml mapper``.

.. list-table::
   :header-rows: 1
   :widths: 14 12 12 12 12 12 12 14

   * - Corner
     - k at 0 V
     - k at 0.5 V
     - k at 1.0 V
     - k at VDD
     - k_err_max
     - VG1 at 0 V
     - VG1 at 1.0 V
   * - law
     - 0.850
     - 0.525
     - 0.200
     - 0.200
     - 0.010 max
     -
     -
   * - tt
     - 0.8483
     - 0.5236
     - 0.2029
     - 0.1969
     - 0.0029
     - 1.107
     - 0.746
   * - ss_cold
     - 0.8495
     - 0.5226
     - 0.1991
     - 0.1980
     - 0.0024
     - 1.076
     - 0.799
   * - ss_hot
     - 0.8487
     - 0.5218
     - 0.2005
     - 0.1962
     - 0.0032
     - 1.064
     - 0.738
   * - ff_cold
     - 0.8476
     - 0.5232
     - 0.2027
     - 0.1970
     - 0.0027
     - 1.142
     - 0.737
   * - ff_hot
     - 0.8479
     - 0.5231
     - 0.2073
     - 0.1956
     - 0.0073
     - 1.133
     - 0.680

The figures come from the run of ``make check`` on a clean clone of commit
846fabc, each at the corner's own supply. k_clamp_err is 0.0020 to 0.0044.
k at VCTRL 1.0 V lies up to 0.007 above the floor, because xmps carries a few nA in weak inversion at the knee, where
the VCTRL loop has little gain. k on the floor lies 0.002 to 0.004 below 0.20,
which is the chord error of the three-cell chain at the floor.

Each loop of the mapper is opened in the whole-circuit stability testbench
(stab, every corner) at its pin pair by Tian's double injection: the servo
at vg1 and vg1r, the VCTRL loop at the gate of xmps, which every return path
passes, the unit loop at the gate of xmu and the centring loop at the
centring amplifier's output. The lowest phase margin over the five corners
is given in the next table, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Loop
     - PM at VCTRL 0 (deg)
     - PM at 0.5 V (deg)
     - PM at VDD (deg)
   * - servo, vg1
     - 68.4 (ff_hot)
     - not taken
     - 54.5 (ss_hot)
   * - VCTRL, pv
     - 51.5 (ff_cold)
     - 48.6 (ff_cold)
     - no loop gain, xmps is off
   * - unit current, pg
     - 59.5 (ss_cold)
     - not taken
     - 61.3 (ff_cold)
   * - centring, nm
     - 53.9 (ff_cold)
     - not taken
     - 50.4 (ff_cold)

The block wake-up is the time from the 50 percent point of the en edge until
VG1 stays within 5 mV of its value at 2.5 us, which is about 0.01 in k and
0.8 dB of gain at VCTRL 0. En rises through 500 Ohm with 200 ps edges. The
results of the mapper_wake testbench (``signoff sim`` on commit 846fabc)
are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26

   * - Corner
     - At VCTRL 0 (ns)
     - At VCTRL 1.0 V (ns)
   * - tt
     - 160.6
     - 134.1
   * - ss_cold
     - 165.8
     - 183.4
   * - ss_hot
     - 175.8
     - 164.3
   * - ff_cold
     - 123.5
     - 122.4
   * - ff_hot
     - 143.3
     - 132.1

These block figures are not the wake_up row, which the whole-circuit
testbenches measure on the envelope of the tone (section 5).

5. Limitations
--------------

The whole-circuit wake benches read the envelope of the tone to within 1 dB
of its final amplitude. From a long disable they give the figures in the
next table, the worst of four tone phases, from the run of ``make check`` on
a clean clone of commit 846fabc.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26

   * - Corner
     - At VCTRL 0 (ns)
     - At VCTRL 1.0 V (ns)
   * - tt
     - 152.0
     - 128.5
   * - ss_cold
     - 175.0
     - 182.4
   * - ss_hot
     - 176.8
     - 166.0
   * - ff_cold
     - 118.4
     - 115.4
   * - ff_hot
     - 106.3
     - 129.2

The row allows 200 ns. After EN has been low for 20 ns at VCTRL 1.0 V the
tone takes 199.4 ns at ss_hot, because vg1 slews on the 0.75 uA servo tail of
the floor of k once so1 has come down from VDD, and at ss with 1.26 V and
85 C it takes 200.3 ns, which fails the row by 0.3 ns. A larger tail at the
floor rang (31 and 42 deg), so the boost of the tail ends with the hold of
pv. The attempts are recorded in the failure notes "Mapper wake-up is too
slow at low gain" and "Mapper VCTRL loop margin and the wake-up between
peaks".

The hold of the VCTRL loop is timed by a ramp and not by VR itself. It
releases q3 47 ns after en at ss_hot, after the dip of VR during the bias
start-up in the whole circuit. A bias block that settles later would release
q3 onto a VR that is still moving.

The floor of k is built as in section 1. The upper clamp at 0.90 is not
reached for VCTRL at or above 0 V.

VCTRL is a resistive input and not a gate input. A gate input must force
VCTRL onto a resistor node, and at 1.0 V on a 1.14 V supply its PMOS driver
has 0.14 V and cannot be copied to better than a few percent.

Under mismatch, 20 seeded samples of the mapper testbench at tt put k at
VCTRL 0 between 0.759 and 0.908 (sigma 0.040) and k at VCTRL 1.0 V between
0.175 and 0.255 (sigma 0.021), from the same run. The single-cell replica
with a fixed servo tail gave 0.676 to 0.997 (sigma 0.107) and 0.155 to 0.301
(sigma 0.041) on the same seeds. The gain_range_mismatch row reads 27.62 dB
in its worst sample, and the gain law is monotonic in all 20 samples.

6. Testbench
------------

``bench/mapper.sp`` feeds VR from a 0.28 V source, ib from a 10 uA sink, en
from VDD and VCTRL through 10 kOhm from a source stepped to 0, 0.5 and 1.0 V.
It ties vg1r to vg1 and loads vg1 with four xres cells and 40 fF, and then
takes k again at VCTRL 1.1 V and VDD. En comes
from a pulse through 500 Ohm, which holds it at VDD for the operating points.
The testbench prints the figures in the next table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Meaning
   * - k_vctrl0, k_vctrl0p5, k_vctrl1
     - k at VCTRL 0, 0.5 and 1.0 V
   * - k_err_max
     - largest deviation from the law at those three points
   * - k_vctrl1p1, k_vctrl_vdd
     - k at VCTRL 1.1 V and VDD, on the floor
   * - k_clamp_err
     - largest deviation from 0.20 at those two points
   * - k_tail_rise
     - k at VDD less k at 1.0 V, negative when the tail lowers k
   * - vg1_vctrl0_v, vg1_vctrl1_v
     - VG1 at VCTRL 0 and 1.0 V
   * - idd_ua
     - current from VDD at VCTRL 0.5 V
   * - t_wake_vctrl0_ns, t_wake_vctrl1_ns
     - wake-up of VG1 at VCTRL 0 and 1.0 V, -1 if not measured (bench
       mapper_wake)
