* wakenodes: settling of the bias, mapper and pre-VGA nodes after EN
* ------------------------------------------------------------------------------
* No tone. EN rises at 100 ns and the last 100 ns of the 1.1 us run give each
* node's final level.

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

.param vdd=1.2 ain=0 fin=10meg en0=0 en1={vdd} ten=100n
.param vctrl=0 vctrl2=0 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
save v(en) v(xdut.vr) v(xdut.xcm) v(xdut.vg1) v(xdut.vshnp) v(xdut.vshpp) v(xdut.vshnn) v(xdut.vshpn) v(xdut.xp) v(xdut.oap) v(xdut.obp)
tran 0.5n 1.1u 0 0.5n
write timeline.raw v(en) v(xdut.vr) v(xdut.xcm) v(xdut.vg1) v(xdut.vshnp) v(xdut.vshpp) v(xdut.vshnn) v(xdut.vshpn) v(xdut.xp) v(xdut.oap) v(xdut.obp)
.endc
.end
