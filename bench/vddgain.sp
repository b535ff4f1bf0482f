* vddgain: gain at VCTRL 0.5 V against the supply, 1.14 to 1.26 V
* ------------------------------------------------------------------------------
* A dc sweep moves the macro's VDD within one run while IBIAS, VCTRL and the
* inputs stay put, twice, with +1 uA and -1 uA of differential dc input, so
* the gain at each supply is the change of the output over that of the input.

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

idiff srcn srcp dc 0

.param vdd=1.2 ain=0 fin=1meg en0={vdd} en1={vdd} ten=0
.param vctrl=0.5 vctrl2=0.5 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
set appendwrite
foreach step 1u -1u
  alter idiff dc = $step
  dc vdd 1.14 1.26 10m
  let control = v(VDD)
  settype notype control
  write vddgain.raw control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
  destroy all
end
.endc
.end
