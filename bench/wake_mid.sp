* wake_mid: EN edge with a 2 uA tone on, at VCTRL 0.5 V and VDD, two tone phases
* ------------------------------------------------------------------------------
* As the wake bench, for the two controls that it leaves out. Each control is
* run at the tone phase given by the run and again 90 deg later, so two runs
* at 0 and 45 deg cover four phases. The last half microsecond of each 1.3 us
* record gives the settled amplitude.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/xres.spice
.include spice/ota.spice
.include spice/prevga.spice
.include spice/mapper.spice
.include spice/bandgap.spice
.include spice/bias.spice
.include spice/atten.spice
.include spice/duilex.spice
.include bench/harness.spice

xdut VDD VSS INP INN OUTP OUTN VCTRL EN IBIAS duilex

.param vdd=1.2 ain=2u fin=10meg en0=0 en1={vdd} ten=100n
.param vctrl=0.5 vctrl2=0.5 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

* A 1 ns step puts 100 points on a period of the tone. On the wake bench at
* ss_hot and VCTRL 0 the envelope's settling time read 176.8 ns, and 176.9 ns
* from the same circuit and sources at a 0.5 ns step.
.control
tran 1n 1.3u 0 1n
write wake_mid.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
destroy all
alterparam dphase = 90
reset
tran 1n 1.3u 0 1n
write wake_mid_q.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
destroy all
let top = @vdd[dc]
set top = "$&top"
alterparam vctrl = $top
alterparam vctrl2 = $top
alterparam dphase = 0
reset
tran 1n 1.3u 0 1n
write wake_top.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
destroy all
alterparam dphase = 90
reset
tran 1n 1.3u 0 1n
write wake_top_q.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
