* trim: gain at VCTRL 0.5 V at every trim code, by continuation
* ------------------------------------------------------------------------------
* A dc sweep of the harness's code source steps TRIM3 to TRIM0 through codes
* 0 to 15 at VCTRL 0.5 V, with a differential dc input of +1 uA and then
* -1 uA (idiff), both written to trim.raw. The trim search runs it at 27 C
* and at the corner's own temperature.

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
.include build/logic/trimreg.spice
.include spice/duilex.spice
.include bench/harness.spice

xdut VDD VSS INP INN OUTP OUTN VCTRL EN IBIAS TRIM3 TRIM2 TRIM1 TRIM0 duilex

* differential dc input
idiff srcn srcp dc 0

.param vdd=1.2 ain=0 fin=1meg en0={vdd} en1={vdd} ten=0
.param vctrl=0.5 vctrl2=0.5 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
set num_threads=1
set appendwrite
foreach input 1u -1u
  alter idiff dc = $input
  dc vcode 0 15 1
  let control = v(code)
  settype notype control
  write trim.raw control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
  destroy all
end
.endc
.end
