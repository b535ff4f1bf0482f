Attenuator and pre-VGA layout
=============================

1. Design
---------

The attenuator ``atten`` (the OTA and both transresistors of one half) is the
drawn core of Duilex and is placed twice. It is drawn by layout/atten.py, a
gdstk script that places every device from the kit's layers and wires it,
and writes build/layout/atten.gds (``make layout``). The GDS is built from the
script in every CI run and is never committed.

.. image:: atten_layout.png

The picture is made by ``make layout-plot`` (layout/plot.py) from the GDS
that the script writes.

The cell is 55.46 um by 36.52 um, 2025.7 um2 (``make layout``, and
atten.area_um2 of ``signoff run signoff/atten.toml``). The NMOS row, with a
gate capacitor of 12.8 um at each end, sets the width. Without the two
capacitors the cell was 45.39 um by 31.52 um (1430.9 um2).

2. Floorplan
------------

Devices stand in three rows. The PMOS row is on top, the NMOS row in the
middle and the transresistor row at the bottom. Nets run on Metal2 buses in
the two channels between the rows, and each device terminal reaches its bus
by one vertical stub, on Metal3 from the PMOS and transresistor rows and on
Metal4 from the NMOS row.

Matching sets the order within each row, as given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Devices
     - Arrangement
     - Reason
   * - R2 (xr2) and R1 (xr1), four devices
     - R2a R1a R1b R2b in one row, common centroid, a dummy at each end with
       every terminal on vss, na or nb on the left of every device
     - k = R2/R1 sets the gain and the mapper replica assumes equal cells
   * - OTA pair xm1a, xm2a
     - 24 fingers of 4 um in one diffusion, in drain-sharing finger pairs
       A B B A A B B A A B B A, a dummy at each end with its gate, source
       and drain on tail
     - pair offset moves na and nb
   * - output copies xm1b, xm2b
     - six fingers of 4 um as A B B A A B, beside the pair in the same tail
       well
     - they copy the pair's current, and their difference is a DC error at
       out
   * - na and nb sinks xmna, xmnb
     - A B B A
     - their difference is a DC error on na and nb
   * - output mirrors
     - one row of 2 um units each, diode first
     - the gain of 3 comes from the count of equal units
   * - gate capacitors xmkn (nbias to en) and xmki (ib to enb)
     - two fingers of 10 um by 6 um each, at the two ends of the NMOS row,
       with xmd2 beside the output mirrors
     - they hold the bias lines and need no matching

na and nb run side by side and have equal length. The extraction gives them
19.9 fF and 18.1 fF of wiring capacitance, of which 5.2 fF lies between
them, and ina and inb add 15.1 fF and 11.9 fF where the level above ties
them to na and nb (``signoff extract signoff/atten.toml atten``). Most of
the rise over the first drawing is the length of the drain straps across
the wider pair.

Every port of the subcircuit is a labelled pin on metal in the top cell, ina
and inb included, so that the stab bench can open the attenuator loop on the
extracted cell.

3. Checks
---------

signoff/atten.toml is a configuration of kind analog. It runs the kit's
KLayout DRC deck, netgen LVS against spice/atten.spice with the ota and xres
cells, capacitance-only extraction, the block bench bench/atten.sp at the
corners tt, ss_cold, ss_hot and ff_cold, and the planted layout fault. The
block bench drives na and nb as the pre-VGA copies do, sets k to 0.20 from a
test pair of xres cells, and gives the attenuator's -3 dB bandwidth, which
the project's row atten_bandwidth holds at 400 MHz or more. signoff/duilex.toml
names the same GDS for the cell atten, so every whole-circuit bench simulates
the extracted netlist.

The planted layout fault, tests/faults/atten_gate_strap.patch, lands the gate
strap of R1b on the vg2 bus, and LVS reports it as one device too many on
vg2.

4. Results
----------

``signoff run signoff/atten.toml`` with the 48 um pair ended SIGNOFF PASS
with no DRC error, an LVS match of 30 devices and 12 ports, 124.9 fF of
extracted wiring capacitance in all, and the layout fault caught. The
attenuator bandwidth on the extracted cell is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 40 30

   * - Corner
     - Bandwidth at k = 0.20 (MHz)
   * - tt
     - 838.6
   * - ss_cold
     - 1115.9
   * - ss_hot
     - 759.3
   * - ff_cold
     - 875.3

With the gate capacitors, xmd2 and the larger enable inverter,
``signoff run signoff/atten.toml --only drc,lvs`` passes with no DRC error
and an LVS match of 38 devices, and the block bench gives 645.7 MHz at tt,
702.8 MHz at ss_cold, 549.7 MHz at ss_hot and 712.0 MHz at ff_cold. Most of
the fall is xmd2, which slows d2 to match the two-stage path through d1 and
p1 (Bandwidth at maximum gain, section 4).

The figures of the final CI run are in the README.

5. Pre-VGA
----------

5.1 Design
~~~~~~~~~~

The pre-VGA half ``prevga`` is drawn by layout/prevga.py, which writes
build/layout/prevga.gds (``make layout``) with the islands, rows and
channels of layout/atten.py and draws its rppd resistors and MIM capacitors
from the kit's layers. The GDS is never committed. Device sizes stand in one
table at the top of the script, a line per instance of spice/prevga.spice,
so that a sizing change is a one-line edit there. The cell has lost its
cw_* wire loads, and signoff/duilex.toml names its GDS, so every
whole-circuit bench simulates the extracted pre-VGA with the extracted
attenuator.

.. image:: prevga_layout.png

The cell is 195.19 um by 59.29 um, 11573.1 um2 (``make layout``, and
prevga.area_um2 of ``signoff run signoff/prevga.toml``). The bypass pair
above the PMOS rail sets the height, and the two rows set the width. The
figures of sections 5.3 to 5.5 were read on the first drawing, with xckib
11.5 um, xccp 15.4 um and xckp 8 um square. The kick capacitor xckib is now
24 um (the flat stage) and xccp and xckp 17.5 and 9.1 um (the P servo's
margin on the drawn cell), which made the cell 2.49 um taller.

5.2 Floorplan
~~~~~~~~~~~~~

The PMOS row is on top, with one well for each bulk (vdd, in, s, sr, stn,
stp). NMOS devices whose nets would otherwise cross the channel stand in
the PMOS row as substrate groups between its wells, each with its own
substrate tie: the devices on x (xmqs, xmqc, xr1, xmxs) beside xmcg and
xmf, the battery sinks beside the batteries, and xmrp beside the P servo.
The NMOS row below holds the followers' enable switches, the NMOS copies
with xmnr, the servo mirrors, the copy reference and the long rppd blocks
xrtg and xrcg. Nets run on Metal2 buses in the channel between the rows, on
tracks shared where their spans allow. The P servo nodes rp and gpr run on a local Metal2 track just under
the gate bars of the PMOS row. The bypass pair xcn and xcp stands above the
PMOS rail over bare substrate, its top plates joined on TopMetal2, and the
other six MIMs lie over the channel.

The arrangement of the matched devices is given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Devices
     - Arrangement
     - Reason
   * - copies xmpa, xmpb and xmna, xmnb
     - four fingers each in finger pairs A B B A A B B A, a dummy at each
       end, the NMOS pair under the PMOS pair, 4 um of room on their right
     - a copy difference is a DC error on na and nb, and trim fingers will
       be added beside them
   * - replica copies xmpr, xmnr
     - one finger of the copies' width; xmnr 4 um from the NMOS copies,
       across the room for trim fingers, and xmpr past that room and xmpu,
       7.1 um from the PMOS copies
     - they set the battery servos' reference, and the gate of xmpr is
       the drain of xmpur
   * - follower xmf and xmfr, xmfs and xmfsr
     - in neighbouring wells, and side by side in one well
     - the battery drop is read on the replica
   * - batteries xrn, xrp and replicas xrnr, xrpr
     - one rppd block of three 12.665 um segments each, xrnr xrn xrp xrpr
       from the channel out, the s and sr heads on the left and the gate
       heads on the right
     - any ratio error between battery and replica moves the copy gates
   * - battery sinks xmsn, xmsp and xmsnr, xmspr
     - one substrate group in the order xmsnr xmsn xmsp xmspr
     - as the batteries

A resistor of several segments keeps the schematic's length in sum, and
netgen merges the segments. Each extra pair of heads adds 140 Ohm in the
model, which is 1.4 % on a battery of three segments and the same on its
replica, and at most 1.6 % on any resistor of the cell.

5.3 Net capacitance
~~~~~~~~~~~~~~~~~~~

The wiring capacitance of the nets that set the signal path is given in the
next table, from ``signoff extract signoff/prevga.toml prevga``, against the
wire load that the schematic carried.

.. list-table::
   :header-rows: 1
   :widths: 20 25 25 30

   * - Net
     - Extracted (fF)
     - Schematic load (fF)
     - Largest share
   * - x
     - 8.7
     - 5
     - in, vss, s
   * - s
     - 19.8
     - 5
     - vss, ib
   * - gn
     - 20.7
     - 3
     - vss (xcn bottom plate)
   * - gp
     - 18.2
     - 5
     - vss (xcp bottom plate)
   * - oa, ob
     - 7.6, 7.6
     - 5, 5
     - vss, each other
   * - rp, gpr
     - 8.1, 8.4
     - none
     - vss

The copy drains share strips in the layout, so oa, ob and x carry less
junction capacitance than the schematic's areas give, which offsets part
of their wire.

5.4 Checks
~~~~~~~~~~

signoff/prevga.toml is a configuration of kind analog. It includes the
locked signoff/prevga.limits.toml (corners tt, ss_cold, ss_hot and ff_cold,
and the area), and runs the kit's KLayout DRC deck, netgen LVS against
spice/prevga.spice and spice/xres.spice, capacitance-only extraction, the
block bench bench/prevga_pole.sp and the planted layout fault. The block
bench biases one extracted half from the bias block and sets vg1 to the
mapper's level at VCTRL = VDD, where R1 is largest, with VR ideal. It reads
the admittance of x and gives its pole as the conductance at 1 MHz over
2 pi C_x, with C_x fitted to the susceptance at 31.6, 100 and 316 MHz, as
the model reads pre_pole. The project's row x_pole holds it at 450 MHz or
more at every corner.

The planted fault tests/faults/prevga_copy_drain.patch straps the drain of
xmpb to the oa bus, and LVS reports one PMOS device short on ob.
tests/faults/prevga_bypass_x.patch, of signoff/duilex.toml, now returns
xcn to x in the schematic and the layout alike, so that LVS still matches
and the model's pre_pole falls.


5.5 Results
~~~~~~~~~~~

``signoff run signoff/prevga.toml`` ended SIGNOFF PASS with no DRC error, an
LVS match, 535.7 fF of extracted wiring in all, and the layout fault caught.
The pole of x on the extracted cell is given in the next table. On the
schematic, which has no wire load left, it is 567.8 MHz at ss_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 25 25 20

   * - Corner
     - x_pole (MHz)
     - C_x (fF)
     - vg1 (V)
   * - tt
     - 839.1
     - 33.2
     - 0.742
   * - ss_cold
     - 838.4
     - 31.5
     - 0.799
   * - ss_hot
     - 576.9
     - 31.8
     - 0.736
   * - ff_cold
     - 1137.1
     - 34.5
     - 0.733

The whole-circuit figures with both cells extracted are given in the next
table against those with the pre-VGA schematic and its wire loads (commit
f1ab54c), each from ``signoff sim signoff/duilex.toml BENCH --corner CORNER
--samples 0``.

.. list-table::
   :header-rows: 1
   :widths: 22 30 16 16 16

   * - Bench, corner
     - Figure
     - Schematic
     - Extracted
     - Row
   * - ac, ss_hot
     - bandwidth at maximum gain (MHz)
     - 265.8
     - 225.4
     - met
   * - model, ss_hot
     - pre_pole (MHz)
     - 483.5
     - 569.1
     - met
   * - gainlaw, tt
     - range (dB), monotonic
     - 31.83, 1
     - 31.83, 1
     - met
   * - wake, ss_hot
     - wake-up (ns)
     - 200
     - 200
     - met, no margin
   * - stab, ss_cold
     - least phase margin (deg), P servo
     - 50.2
     - 43.7
     - missed

The bandwidth falls with the wire on s, gn and gp, and the P servo's margin
with the wire on its input rp and replica gate gpr. The layouts tried are in
doc/failures/prevga-layout.rst.
