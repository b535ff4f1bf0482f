* startup: supply-ramp, enable-edge and opposite-rail starts
* ------------------------------------------------------------------------------
* Three copies of the circuit, each in its own bench rig, start three ways.
* After 4 us the supply current and the levels of VR, VG1, x and na are
* compared with the supply-ramp copy (levels as a share of VDD).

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

.subckt rig supply en
vsense supply VDD 0
vss   VSS 0 0
* the reference follows the bench supply up, as a real one would
bref  pref 0 i = 20u*min(1, max(0, v(supply)/{vdd}))
xmbd  pref pref supply supply sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbo  IBIAS pref supply supply sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vcmi  cmi 0 0.75
rsp   cmi INP 50k
csp   INP 0 50f
rsn   cmi INN 50k
csn   INN 0 50f
vload load 0 0.6
xrlp  OUTP load 0 rppd w=0.5u l=1.7u
xrln  OUTN load 0 rppd w=0.5u l=1.7u
vctl  VCTRL 0 0.5
ren   en EN 500
xdut  VDD VSS INP INN OUTP OUTN VCTRL EN IBIAS duilex
.ends rig

* supply ramp, EN tied high
vramp supply_ramp 0 pwl(0 0 1u {vdd})
xramp supply_ramp supply_ramp rig

* enable edge
vedge supply_edge 0 {vdd}
venedge en_edge 0 pwl(0 0 100n 0 100.2n {vdd})
xedge supply_edge en_edge rig

* nodes started at VDD
vrail supply_rail 0 {vdd}
xrail supply_rail supply_rail rig
.ic v(xrail.xdut.vr)={vdd} v(xrail.xdut.vg1)={vdd} v(xrail.xdut.xp)={vdd} v(xrail.xdut.xn)={vdd}
+ v(xrail.xdut.oap)={vdd} v(xrail.xdut.obp)={vdd} v(xrail.xdut.oan)={vdd} v(xrail.xdut.obn)={vdd}
+ v(xrail.xdut.xcm)={vdd} v(xrail.xdut.vg2)={vdd}

.param vdd=1.2
.option num_threads=1 reltol=1e-4 method=gear

.control
tran 1n 4u 0 2n
meas tran supply_level avg v(supply_edge) from=3.5u to=4u
meas tran vr_rail_start find v(xrail.xdut.vr) at=0
meas tran na_rail_start find v(xrail.xdut.oap) at=0
foreach start ramp edge rail
  meas tran idd_$start avg i(v.x{$start}.vsense) from=3.5u to=4u
  meas tran vr_$start avg v(x{$start}.xdut.vr) from=3.5u to=4u
  meas tran vg1_$start avg v(x{$start}.xdut.vg1) from=3.5u to=4u
  meas tran x_$start avg v(x{$start}.xdut.xp) from=3.5u to=4u
  meas tran na_$start avg v(x{$start}.xdut.oap) from=3.5u to=4u
end
compose idd_values values idd_ramp idd_edge idd_rail
let spread_idd_pct = (vecmax(idd_values) - vecmin(idd_values))/abs(idd_ramp)*100
let spread_max = spread_idd_pct
print spread_idd_pct
foreach quantity vr vg1 x na
  compose values values {$quantity}_ramp {$quantity}_edge {$quantity}_rail
  let spread = (vecmax(values) - vecmin(values))/supply_level*100
  if spread > spread_max
    let spread_max = spread
  end
  let spread_{$quantity}_pct = spread
  print spread_{$quantity}_pct
end
let op_spread_pct = spread_max
print op_spread_pct
.endc
.end
