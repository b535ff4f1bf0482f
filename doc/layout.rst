Attenuator layout
=================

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
