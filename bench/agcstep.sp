* agcstep: gain settling after a VCTRL step from 0.2 to 0.8 V and back
* ------------------------------------------------------------------------------
* EN is high from the start and a 2 uA tone runs. VCTRL moves in 10 ns at
* 300 ns, through the bench's 10 kOhm, and the last microsecond of each
* 1.5 us run gives the settled gain.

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
.param vctrl=0.2 vctrl2=0.8 tctl=300n
.option num_threads=1 reltol=1e-4 method=gear

.control
tran 0.5n 1.5u 0 0.5n
let control = v(ctls)
settype notype control
write step_up.raw control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
destroy all
alterparam vctrl = 0.8
alterparam vctrl2 = 0.2
reset
tran 0.5n 1.5u 0 0.5n
let control = v(ctls)
settype notype control
write step_down.raw control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
