* wake_mid: EN edge with a 2 uA tone on, at VCTRL 0.5 V and VDD
* ------------------------------------------------------------------------------
* As the wake bench, for the two controls that it leaves out. The last
* microsecond of each 1.7 us run gives the settled amplitude, so a tone that
* settles later than 600 ns after EN is not read.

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

.control
tran 0.5n 1.7u 0 0.5n
write wake_mid.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
destroy all
let top = @vdd[dc]
set top = "$&top"
alterparam vctrl = $top
alterparam vctrl2 = $top
reset
tran 0.5n 1.7u 0 0.5n
write wake_top.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
