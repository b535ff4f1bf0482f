* model_linear: dc transfer of the whole circuit at its 0 dB control
* ------------------------------------------------------------------------------
* idiff moves each input pin by its value, so the sweep of +/-5 uA spans
* 10 uA peak differential. The model bench sets vctrl to the control of 0 dB
* gain that it finds on the law and fits a3/a1 to the transfer.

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

* differential dc input
idiff srcn srcp dc 0

.param vdd=1.2 ain=0 fin=1meg en0={vdd} en1={vdd} ten=0
.param vctrl=0.85 vctrl2={vctrl} tctl=1
.option num_threads=1

.control
set num_threads=1
dc idiff -5u 5u 0.25u
write linear.raw i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
