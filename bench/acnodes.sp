* acnodes: node-by-node response of the signal path at maximum gain
* ------------------------------------------------------------------------------
* Each node of the path is taken differentially (P half less N half) and
* referred to the differential pin current, then given as its drop in dB from
* 1 MHz at 50, 100 and 150 MHz. The step from one node to the next shows where
* the bandwidth goes.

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
ac dec 40 1meg 1g
let pin = i(vsinp) - i(vsinn)
let node_x = (v(xdut.xp) - v(xdut.xn))/pin
let node_s = (v(xdut.xprep.s) - v(xdut.xpren.s))/pin
let node_gn = (v(xdut.xprep.gn) - v(xdut.xpren.gn))/pin
let node_gp = (v(xdut.xprep.gp) - v(xdut.xpren.gp))/pin
let node_na = (v(xdut.oap) - v(xdut.oan))/pin
let node_nb = (v(xdut.obp) - v(xdut.obn))/pin
let node_out = (i(vsoutp) - i(vsoutn))/pin
foreach node x s gn gp na nb out
  let level = db(node_$node)
  foreach mhz 50 100 150
    meas ac at_$mhz find level at={$mhz}e6
  end
  let drop_{$node}_50 = level[0] - at_50
  let drop_{$node}_100 = level[0] - at_100
  let drop_{$node}_150 = level[0] - at_150
  print drop_{$node}_50 drop_{$node}_100 drop_{$node}_150
end
.endc
.end
