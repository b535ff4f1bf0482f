THD bench ran at VCTRL 0.5 V
============================

1. Failure
----------

The thd bench searched VCTRL for 0 dB at 1 MHz and then ran its 10 MHz
transient, but the transient's output tone was 1.61 uA peak for 7.57 uA in
at tt, a gain of -13.4 dB and not 0 dB. Every THD figure of the first
sign-off run (0.049 % worst) was taken at this lower gain, where na and nb
swing about a fifth as much.

2. Cause
--------

The bench moved the control with ``alter vctl dc``. The harness source vctl
also has a pwl for the transient, built from the parameters vctrl and
vctrl2, and a transient takes its value from the pwl, so VCTRL stayed at the
deck's 0.5 V. ngspice notes that the dc value is used only for the operating
point, which was in every run log.

3. Fix
------

The found level now goes in as ``alterparam vctrl`` and ``alterparam
vctrl2`` with ``reset``, so the pwl carries it. At tt the output tone is then
7.54 uA for 7.54 uA in, and the THD is 0.15 % (``signoff sim
signoff/duilex.toml thd --corner tt``). The search itself now reads the gain
from two dc sweeps of VCTRL, as gainlaw does, which takes about 5 s instead
of 14 cold .ac points. The search range runs to VDD, because the 0 dB point
lies above VCTRL 1.0 V at ff_cold.
