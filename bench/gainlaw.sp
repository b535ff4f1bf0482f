* gainlaw: 1 MHz gain over VCTRL 0 to 1.0 V in 10 mV steps
* ------------------------------------------------------------------------------
* One .ac point a step, each appended to gainlaw.raw with its VCTRL value.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/xres.spice
.include spice/ota.spice
.include spice/prevga.spice
.include spice/mapper.spice
.include spice/bias.spice
.include spice/atten.spice
.include spice/duilex.spice
.include bench/harness.spice

xdut VDD VSS INP INN OUTP OUTN VCTRL EN IBIAS duilex

.param vdd=1.2 ain=0 fin=1meg en0={vdd} en1={vdd} ten=0
.param vctrl=0 vctrl2=0 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
set appendwrite
let step = 0
repeat 101
  setplot const
  let vset = step/100
  alter vctl dc = $&vset
  ac lin 1 1meg 1meg
  let control = const.vset
  write gainlaw.raw control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
  destroy all
  setplot const
  let step = step + 1
end
.endc
.end
