* wake_again: wake-up after EN low for 20 ns and for 100 ns, tone on
* ------------------------------------------------------------------------------
* The circuit starts enabled with the tone running. EN is low from 300 to
* 320 ns and from 900 to 1000 ns, and each return is read at the tone phase
* given by the run and 90 deg later. The last half microsecond of the record
* gives the settled amplitude. One control a run.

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

.param vdd=1.2 ain=2u fin=10meg en0={vdd} en1={vdd} ten=0
.param toff=300n tback=320n toff2=900n tback2=1000n
.param vctrl=0 vctrl2=0 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
tran 1n 2.0u 0 1n
write again_i.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
destroy all
alterparam dphase = 90
reset
tran 1n 2.0u 0 1n
write again_q.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
