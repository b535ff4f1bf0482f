mapper block testbench, k against VCTRL
* ------------------------------------------------------------------------------
* mapper.sp
* Mapper law and clamp
* ------------------------------------------------------------------------------
.option num_threads=1
.include spice/xres.spice
.include spice/mapper.spice
.include spice/bandgap.spice
.include spice/bias.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* ------------------------------------------------------------------------------
* ports
* The operating point takes the dc value of ven (enabled). A transient starts
* disabled and en rises at 100 ns through 500 Ohm with 200 ps edges. VR and
* the mapper's 10 uA come from the bias block with its bandgap, as in the
* macro, so the law is read on the circuit's own reference and both arrive
* with EN. IBIAS comes from a bench mirror on its own supply.
vdd    vdd   0     {vdd}
vbb    vbb   0     {vdd}
ven    ens   0     dc {vdd} pulse(0 {vdd} 100n 200p 200p 1 2)
ren    ens   en    500
vc     vcs   0     0
rc     vcs   vctrl 10k

ibref  pref  0     20u
xmbd   pref  pref  vbb  vbb  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbo   ibias pref  vbb  vbb  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias  vdd 0 ibias en ena vr vr ib_pp ib_pn ib_op ib_on ib vr vr xcm bias

vmap   vdd   vddm  0
xmap   vddm 0 vctrl vr ib en vg1 vg1 vg2 pv pv pg pg nm nm mapper

* ------------------------------------------------------------------------------
* vg1 load, four R1 cells and wire
xload1 vr    vr    vg1  0    xres
xload2 vr    vr    vg1  0    xres
xload3 vr    vr    vg1  0    xres
xload4 vr    vr    vg1  0    xres
cw_vg1 vg1   0     40f

* ------------------------------------------------------------------------------
* k test pair
* Each cell gets an ac test current at its operating point (no dc current), so
* k is the small-signal ratio the amplifier sees and carries no chord error.
xtest2 t2    vr    vg2  0    xres
xtest1 t1    vr    vg1  0    xres
it2    0     t2    dc 0 ac 1n
it1    0     t1    dc 0 ac 1n

.control
set num_threads=1

* ------------------------------------------------------------------------------
* law at 0, 0.5 and 1.0 V
let law = vector(3)
let kmeas = vector(3)
let vg1v = vector(3)
let iddv = vector(3)
let index = 0
foreach vctrl 0 0.5 1.0
  alter vc dc = $vctrl
  op
  let vg1v[index] = v(vg1)
  let iddv[index] = i(vmap)
  ac lin 1 1k 1k
  let kmeas[index] = real(v(t2)) / real(v(t1))
  let law[index] = 0.85 - 0.65 * $vctrl
  let index = index + 1
end

* clamp, k at VCTRL 1.1 V and VDD against the floor 0.20
op
let vtop = v(vdd)
set top = "$&vtop"
setplot const
let kclamp = vector(2)
let cindex = 0
foreach vctrl 1.1 $top
  alter vc dc = $vctrl
  ac lin 1 1k 1k
  let const.kclamp[const.cindex] = real(v(t2)) / real(v(t1))
  let const.cindex = const.cindex + 1
end
setplot const
let k_vctrl1p1 = kclamp[0]
let k_vctrl_vdd = kclamp[1]
let k_clamp_err = vecmax(abs(kclamp - 0.2))
let k_tail_rise = kclamp[1] - kmeas[2]
print k_vctrl1p1 k_vctrl_vdd k_clamp_err k_tail_rise

let k_vctrl0 = kmeas[0]
let k_vctrl0p5 = kmeas[1]
let k_vctrl1 = kmeas[2]
let k_err_max = vecmax(abs(kmeas - law))
let vg1_vctrl0_v = vg1v[0]
let vg1_vctrl1_v = vg1v[2]
let idd_ua = iddv[1] * 1e6
print k_vctrl0 k_vctrl0p5 k_vctrl1 k_err_max vg1_vctrl0_v vg1_vctrl1_v idd_ua
.endc
.end
