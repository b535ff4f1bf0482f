* overload: a 40 uA burst at maximum gain, then the 2 uA tone again
* ------------------------------------------------------------------------------
* VCTRL is at VDD. A second pair of sources adds 19 uA a pin from 300 ns and
* takes it away at 600 ns, three whole periods later, so the differential
* input peaks at 40 uA for 300 ns. The recovery runs from 600 ns.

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
.param vctrl={vdd} vctrl2={vdd} tctl=1
.option num_threads=1 reltol=1e-4 method=gear

* burst
iburstp 0 srcp sin(0 19u {fin} 300n 0 0)
iendp   0 srcp sin(0 -19u {fin} 600n 0 0)
iburstn 0 srcn sin(0 -19u {fin} 300n 0 0)
iendn   0 srcn sin(0 19u {fin} 600n 0 0)

.control
tran 0.5n 1.8u 0 0.5n
write overload.raw i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
