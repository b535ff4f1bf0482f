* ac: small-signal response at VCTRL = VDD (clamped maximum gain) and 0 V
* ------------------------------------------------------------------------------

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

.param vdd=1.2 ain=0 fin=1meg en0={vdd} en1={vdd} ten=0
.param vctrl={vdd} vctrl2={vdd} tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
ac dec 20 100k 10g
write ac_high.raw i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
alter vctl dc = 0
ac dec 20 100k 10g
write ac_low.raw i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
