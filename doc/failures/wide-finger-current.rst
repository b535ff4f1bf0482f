Wide single fingers carry too little current
============================================

1. Failure
----------

The first OTA tail, two PMOS of W = 25 um and L = 0.5 um in one finger each,
mirrored 10 uA at 41 uA in all instead of 125 uA. The pair ran at 11 uA a
side and the attenuator transconductance was half its design value.

2. Cause
--------

In a sweep at one gate voltage (tt, L = 0.5 um, scratch run in the working
folder), the sg13_lv_pmos model gave 10.0 uA at W = 4 um, 24.2 uA at 10 um
and only 20.6 uA at 25 um in one finger. The same 25 um split into five
fingers gave 62.1 uA, as expected. A single finger wider than about 10 um is
outside the range in which the model scales with width.

3. Fix
------

Every device wider than 8 um is split into fingers of about 4 um (ng). The
as, ad, ps and pd values stay those of the whole width, which overstates the
junction load slightly.
