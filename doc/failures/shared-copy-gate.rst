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

Each copy device now has its own gate. A PMOS follower lifts x to s, and two
rppd batteries of 20 kOhm, each bypassed by a cap_cmim, drop s to the NMOS
gate gn and the PMOS gate gp. The gp battery has a fixed 15 uA source as
well as its servo sink, so its drop can change sign. Each battery current is
set by a servo that holds a quarter-size replica copy at 10 uA with its drain
at VR. The replica follower and batteries are full size, because a battery
drop is a difference of currents and a ratio error of a few percent in narrow
devices made the first replica 2 times wrong.

The same scratch half then gave the copy currents below (PMOS, NMOS).

======== ============= ============
corner   copies (uA)   gain at vg1 = 0.8 V (dB)
======== ============= ============
tt       39.5, 40.7    -3.5
ss_cold  37.8, 40.2    1.1
ss_hot   37.9, 40.1    -2.8
ff_cold  41.3, 41.4    -5.6
ff_hot   42.3, 41.4    -6.3
======== ============= ============

At ff_hot the P servo output sits at 0.20 V, near the bottom of its range,
and the replica node is 6 mV above VR. In the whole circuit at VCTRL 1.0 V
(prevga bench with the real bias and mapper), the copies carry 37 and 41 uA
at ss_cold, 37 and 40 uA at ss_hot and 42 and 43 uA at ff_hot.
