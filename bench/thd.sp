* thd: 8 uA peak at 10 MHz, VCTRL searched to 0 dB at 1 MHz
* ------------------------------------------------------------------------------
* The gain rises with VCTRL, so the first 0 dB crossing of the dc law is the
* setting.
* The sinks on x, na and nb are read for their least VDS over the window.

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

* differential dc input for the search, 1 uA out of srcn into srcp
idiff srcn srcp dc 0

.param vdd=1.2 ain=8u fin=10meg en0={vdd} en1={vdd} ten=0
.param vctrl=0.5 vctrl2=0.5 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control

* search for 0 dB
* Two dc sweeps of VCTRL with a differential dc input of +1 uA and -1 uA give
* the low-frequency gain by continuation, which gainlaw holds against 1 MHz.
let top = @vdd[dc]
set top = "$&top"
alter idiff dc = 1u
dc vctl 0 $top 10m
set first_sweep = $curplot
let out_step = i(vsoutp) - i(vsoutn)
let in_step = i(vsinp) - i(vsinn)
alter idiff dc = -1u
dc vctl 0 $top 10m
let gain_db = db(abs(({$first_sweep}.out_step - (i(vsoutp) - i(vsoutn)))/({$first_sweep}.in_step - (i(vsinp) - i(vsinn)))))
meas dc thd_vctrl_v when gain_db=0 cross=1
alter idiff dc = 0
set found = "$&thd_vctrl_v"
setplot const
let thd_vctrl_v = $found
* The transient takes VCTRL from the pwl of vctl, not from its dc value, so
* the found level goes in through the parameters.
alterparam vctrl = $&thd_vctrl_v
alterparam vctrl2 = $&thd_vctrl_v
reset

* tone
* A 0.25 ns step reads the THD within 0.0003 % of a 0.1 ns step (ss_hot).
tran 0.25n 1.5u 0 0.25n
write thd.raw i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)

* least sink VDS
meas tran vds_xp min v(xdut.xp) from=0.5u to=1.5u
meas tran vds_xn min v(xdut.xn) from=0.5u to=1.5u
meas tran vds_oap min v(xdut.oap) from=0.5u to=1.5u
meas tran vds_obp min v(xdut.obp) from=0.5u to=1.5u
meas tran vds_oan min v(xdut.oan) from=0.5u to=1.5u
meas tran vds_obn min v(xdut.obn) from=0.5u to=1.5u
compose sink_vds values vds_xp vds_xn vds_oap vds_obp vds_oan vds_obn
let sink_vds_min_v = vecmin(sink_vds)
print sink_vds_min_v
.endc
.end
