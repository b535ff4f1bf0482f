* model_law: gain of the whole circuit over VCTRL 0 to VDD, by continuation
* ------------------------------------------------------------------------------
* A dc sweep of VCTRL in 48 steps, with a differential dc input of +1 uA and
* then -1 uA (idiff), both written to law.raw. The model bench reads the gain
* law and the circuit's own VR from it.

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
.param vctrl=0 vctrl2=0 tctl=1
.option num_threads=1

.control
set num_threads=1
set appendwrite
let top = @vdd[dc]
let step = top/48
set top = "$&top"
set step = "$&step"
foreach input 1u -1u
  alter idiff dc = $input
  dc vctl 0 $top $step
  let control = v(ctls)
  settype notype control
  write law.raw control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn) v(xdut.vr)
  destroy all
end
.endc
.end
