* gainlaw: gain over VCTRL 0 to VDD in 10 mV steps, by continuation
* ------------------------------------------------------------------------------
* A dc sweep follows its solution from one VCTRL to the next, so only its
* first point needs a cold operating point. It runs twice, with a
* differential dc input of +1 uA and then -1 uA (idiff), and the gain at each
* point is the change of I_OUTP - I_OUTN over the change of I_INP - I_INN.
* Four .ac points at 1 MHz check that the dc law is the 1 MHz law.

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

* differential dc input, 1 uA out of srcn into srcp
idiff srcn srcp dc 0

.param vdd=1.2 ain=0 fin=1meg en0={vdd} en1={vdd} ten=0
.param vctrl=0 vctrl2=0 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
set appendwrite
let top = @vdd[dc]
set top = "$&top"

* law, two dc sweeps
foreach step 1u -1u
  alter idiff dc = $step
  dc vctl 0 $top 10m
  let control = v(ctls)
  settype notype control
  write gainlaw.raw control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
  destroy all
end

* 1 MHz checks
foreach vset 0 0.5 1.0 $top
  alter vctl dc = $vset
  ac lin 1 1meg 1meg
  let control = $vset
  write gainlaw_ac.raw control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
  destroy all
end
.endc
.end
