One shared gate for both copy devices fails at ss_cold and ff_hot
=================================================================

1. Failure
----------

The pre-VGA drives the NMOS and PMOS devices of each output copy from one
node g, shifted up from x by a PMOS follower. In one half with ideal VR, VG1
and common-mode loop (scratch run, vg1 from 0.6 to 1.0 V), the half works at
tt, ss_hot and ff_cold, but not at the two other corners.

The following table gives the copy currents and the gain at vg1 = 0.8 V.

======== ========= ========= ============== =========
corner   g (V)     PMOS (uA) NMOS (uA)      gain (dB)
======== ========= ========= ============== =========
tt       0.70      56        52             -1.5
ss_cold  0.28      214       0.005          -173
ss_hot   0.63      49        24             0.7
ff_cold  0.72      130       83             4.2
ff_hot   0.65      264       72             -1.9
======== ========= ========= ============== =========

2. Cause
--------

With one gate, the copy current is set by VDD - VTHn - VTHp and not by the
bias. At ss_cold and 1.14 V the follower cannot bring g below x + VSG, about
0.8 V, while the two devices balance near 0.57 V, so the servo saturates and
the NMOS is cut off. At ff_hot both devices are far into strong inversion at
any g the servo can set.

3. Fix
------

Not fixed yet. Each copy device needs its own gate level, the NMOS gate near
VTHn + 0.1 V and the PMOS gate near VDD - VTHp - 0.1 V, each set from IBIAS
by its own replica servo. The function row and the other rows at ss_cold and
ff_hot stay on the pending list until then.
