Attenuator layout, stubs and off-grid straps
============================================

1. Failure
----------

The first runs of layout/atten.py gave DRC errors in the channel between the
PMOS and NMOS rows, and the tail strap of the xmt fingers failed the
manufacturing grid.

2. Cause
--------

Stubs from the PMOS row and from the NMOS row came down into the same channel
on Metal3 and crossed where two devices stood above one another. The centre
of the xmt strap was computed as 2.0825 um, which is off the 5 nm grid.

3. Fix
------

The NMOS row reaches the channel on Metal4, the buses were reordered and
their pitch widened to 0.56 um, and strap centres are snapped to the grid.
The cell then passed the kit's KLayout deck with no error.
