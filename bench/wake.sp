* wake: EN edge with a 2 uA tone on, at VCTRL 0 and 1.0 V
* ------------------------------------------------------------------------------
* The circuit starts disabled with the tone already running; EN rises at
* 100 ns. The last microsecond of the 2.7 us run gives the settled amplitude.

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
.param vctrl=0 vctrl2=0 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
tran 0.5n 2.7u 0 0.5n
write wake_low.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
destroy all
alterparam vctrl = 1.0
alterparam vctrl2 = 1.0
reset
tran 0.5n 2.7u 0 0.5n
write wake_high.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
