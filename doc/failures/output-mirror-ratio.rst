OTA output mirror ratio and the 0 dB point
==========================================

1. Failure
----------

The drawn attenuator gave 0.9 dB less gain than its schematic at tt, and with
it the whole circuit's highest gain at ss_cold fell to -0.03 dB, so the thd
row, which is read at 0 dB, had no setting there.

2. Cause
--------

Each NMOS output mirror of the OTA was a 2 um diode into one 4 um device. In
the sg13_lv_nmos model one 4 um by 0.3 um device carries 46.2 uA where two
2 um devices carry 40.4 uA, so the schematic's mirror gain was 2.28 and not
2. The layout drew the 4 um device as two 2 um fingers, which is the
intended ratio, and LVS merges them into the same 4 um, so only the
simulation showed the difference. The gain of the whole circuit had been set
on the schematic's 2.28.

3. Fix
------

Every output side is now made of separate 2 um units of the diode, three of
them, for a mirror gain of 3. The highest gain is then at least 2.8 dB at
every corner (ac bench, commit e382e5c). The extra unit slowed the mirror,
and the attenuator's own -3 dB point at ss_hot fell from 439 to 401 MHz
against its 400 MHz row, so the mirror devices went from L 0.3 um to 0.2 um,
which gives 481 MHz. The supply current at tt rose from 1.15 to 1.20 mA.

The attenuator block bench also printed an ideal attenuation built with the
output copy's transconductance as the loop Gm. The output copy carries 1.5
times the pair's floating Gm, so the bench now divides by 1.5 and names the
figure ideal_db. The measured attenuation still lies about 3 dB below it at
tt, because the output conductance of the pair and sinks loads na and nb.
