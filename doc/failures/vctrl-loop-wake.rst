Mapper VCTRL loop margin and the wake-up between peaks
======================================================

1. Failure
----------

The stability row asks for 45 deg on every feedback loop at both ends of the
control, and wake_up for the tone within 1 dB of its final gain 200 ns after
EN. Opened in the whole circuit at the gate of xmps, which every return path
of the loop passes, the mapper's VCTRL loop (q3, a3, pv, xmps) had 38.9 deg at
ff_cold with VCTRL 0 and 36.9 deg at VCTRL 0.5 V. The stability testbench
opened loops only at block pins, so this loop had never been opened in the
whole circuit.

Read from the envelope of the 0 and 90 deg tone pair, the wake-up took
205.7 ns at ss_hot with VCTRL 0, and 221.9 ns after EN had been low for
20 ns at VCTRL 1.0 V. The wake benches had read half-period peaks and
reported the start of the first half period from which every peak lay within
1 dB, so a reading of 200 ns covered envelopes that entered the band anywhere
up to 250 ns.

2. Cause
--------

pv carries the gates of xmps, of the eight-finger copy into a1 and of the
eight fingers of the servo's tail and sinks. With xmps a single finger at
1.22 uA, the pole at pv lay close to the loop's crossover.

The wake-up has two limits, both in the servo that drives vg1. At VCTRL 0 vg1
sits 64 to 75 mV below VDD, so the output device xmo is in triode. During the
start the anti-windup clamp holds so1 about 63 mV below its final level, and
once vg1 arrives so1 climbs back only on the servo's small-signal current
into the capacitance on so1. vg1 overshoots by 37 mV and takes about 100 ns to
return, while 1 mV of vg1 is worth about 0.2 dB of gain at ss_hot. At the
floor of k the servo tail is 0.75 uA, so vg1 slews at about 8 mV/ns through
xcs, and after a short disable so1 starts at VDD and the servo first works the
wrong way for about 40 ns.

3. Attempts
-----------

Each attempt was run at ss_hot on the whole circuit with the attenuator and
the pre-VGA extracted, at VCTRL 0 from a long disable (cold), at VCTRL 0 after
100 ns low, and at VCTRL 1.0 V after 20 ns low. The first two rows and the
100 ns figures of the fourth come from the wake and wake_again benches, the
rest from decks with the same sources, loads and envelope reading at a
0.5 ns step. The figures are given in the next table.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Circuit
     - Cold, VCTRL 0 (ns)
     - 100 ns low, VCTRL 0 (ns)
     - 20 ns low, VCTRL 1.0 V (ns)
   * - before
     - 205.7
     - 211.6
     - 221.9
   * - xmps in two fingers at twice Ips (VCTRL loop 51.4 deg, and
       48.7 deg at 0.5 V, at ff_cold)
     - 207.1
     - 205.3
     - 217.0
   * - and a servo tail of 1.5 uA at the floor (servo 31.3 deg at ss_hot)
     - 200.5
     - not run
     - 161.2
   * - and pv released 18 ns sooner
     - 186.7
     - 189.0
     - 162.1
   * - a tail of 1.1 uA at the floor (servo 41.7 deg at ss_hot)
     - 191.0
     - not run
     - 177.9
   * - 0.75 uA tail, 3 uA more until 40 ns after the release
     - 179.6
     - not run
     - 204.9
   * - 3 uA more only while pv is held
     - 192.2
     - 201.0
     - 204.5
   * - and a smaller output stage on so1 (xmo 3 um, xmsen 1 um, xmcl
       1.5 um)
     - 176.9
     - 188.9
     - 199.4
   * - a 54 fF kick from enb onto so1
     - 216.7
     - 224.5
     - 176.9

A faster servo at the floor of k rang, and the boost that lasted past the
release let vg1 follow k while pv undershot at VCTRL 1.0 V. The kick started
so1 at once after a short disable, but its capacitance on so1 slowed the
recovery at VCTRL 0.

4. Fix
------

xmps has two fingers, and Rsk and Rv have half their length, so Ips doubles
at the same current per finger. The copies keep their finger counts at a
ratio of four, and the gm of xmps doubles for one more finger on pv. k's law
is unchanged and the VCTRL pin's resistance halves to about 0.5 MOhm. The
ramp that releases pv is shorter (xcrdd 3.5 um square), the servo's tail and
sinks carry 3 uA more while pv is held, and xmo, xmsen and xmcl are smaller.
The whole-circuit figures are given in the datasheet, sections 5, 8 and 12.3.
