* supplyparts: enabled supply current of each block
* ------------------------------------------------------------------------------
* The top level is wired here as in spice/duilex.spice, with a sense source in
* the VDD line of each block, so the current of each block is read alone. The
* average over the last 200 ns of a 1 us transient with EN high is taken.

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

* ------------------------------------------------------------------------------
* top level with a sense source a block
.subckt duilex_parts VDD VSS INP INN OUTP OUTN VCTRL EN IBIAS
vbias VDD dbias 0
vmap  VDD dmap  0
vprep VDD dprep 0
vpren VDD dpren 0
vattp VDD dattp 0
vattn VDD dattn 0
xbias dbias VSS IBIAS EN ena vr vr ib_pp ib_pn ib_op ib_on ib_map xp xn xcm bias
xmap  dmap  VSS VCTRL vr ib_map ena vg1 vg1 vg2 mpv mpv mpg mpg mnm mnm mapper
xprep dprep VSS INP vr vg1 ib_pp ena oap obp xcm xp vshnp vshnp vshpp vshpp vtgp vtgp prevga
xattp dattp VSS oap obp oap obp vr vg1 vg2 ib_op ena OUTP atten
xpren dpren VSS INN vr vg1 ib_pn ena oan obn xcm xn vshnn vshnn vshpn vshpn vtgn vtgn prevga
xattn dattn VSS oan obn oan obn vr vg1 vg2 ib_on ena OUTN atten
cw_vr  vr  VSS 40f
cw_vg1 vg1 VSS 30f
cw_vg2 vg2 VSS 20f
cw_ena ena VSS 30f
cw_xcm xcm VSS 10f
.ends duilex_parts

xdut VDD VSS INP INN OUTP OUTN VCTRL EN IBIAS duilex_parts

.param vdd=1.2 ain=0 fin=10meg en0={vdd} en1={vdd} ten=0
.param vctrl=0.5 vctrl2=0.5 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
tran 1n 1u 0 1n
meas tran idd     avg i(vdd)            from=0.8u to=1u
meas tran ibias   avg i(v.xdut.vbias)   from=0.8u to=1u
meas tran imap    avg i(v.xdut.vmap)    from=0.8u to=1u
meas tran iprep   avg i(v.xdut.vprep)   from=0.8u to=1u
meas tran ipren   avg i(v.xdut.vpren)   from=0.8u to=1u
meas tran iattp   avg i(v.xdut.vattp)   from=0.8u to=1u
meas tran iattn   avg i(v.xdut.vattn)   from=0.8u to=1u
let idd_ua    = abs(idd)*1e6
let bias_ua   = ibias*1e6
let mapper_ua = imap*1e6
let prevga_ua = (iprep + ipren)*1e6
let atten_ua  = (iattp + iattn)*1e6
let blocks_ua = bias_ua + mapper_ua + prevga_ua + atten_ua
print idd_ua bias_ua mapper_ua prevga_ua atten_ua blocks_ua
.endc
.end
