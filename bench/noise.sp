* noise: input-referred current noise at VCTRL = VDD (clamped maximum gain)
* ------------------------------------------------------------------------------
* Output noise is taken across the two loads and referred to the input by the
* differential transimpedance from an .ac run at the same point.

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

.param vdd=1.2 ain=0 fin=10meg en0={vdd} en1={vdd} ten=0
.param vctrl={vdd} vctrl2={vdd} tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
ac lin 1 10meg 10meg
let zt = mag((v(loadp) - v(loadn))/(i(vsinp) - i(vsinn)))
noise v(loadp, loadn) isp lin 1 10meg 10meg
setplot noise1
let out_nv_rthz = onoise_spectrum*1e9
let in_pa_rthz = onoise_spectrum/ac1.zt*1e12
print out_nv_rthz in_pa_rthz
.endc
.end
