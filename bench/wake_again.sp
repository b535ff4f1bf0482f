* wake_again: wake-up, then EN low for 100 ns and high again, tone on
* ------------------------------------------------------------------------------
* EN rises at 100 ns, falls at 500 ns and rises again 100 ns later. The
* second wake-up is read at the tone phase given by the run and 90 deg later,
* and the last half microsecond of each record gives its settled amplitude.
* One control a run.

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

.param vdd=1.2 ain=2u fin=10meg en0=0 en1={vdd} ten=100n toff=500n tback=600n
.param vctrl=0 vctrl2=0 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
tran 1n 1.8u 0 1n
write again_i.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
destroy all
alterparam dphase = 90
reset
tran 1n 1.8u 0 1n
write again_q.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
