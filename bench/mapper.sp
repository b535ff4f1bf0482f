mapper block testbench, k against VCTRL
* ------------------------------------------------------------------------------
* mapper.sp
* Mapper law k = R2/R1 at VCTRL 0, 0.5 and 1.0 V
* ------------------------------------------------------------------------------
.option num_threads=1
.include spice/xres.spice
.include spice/mapper.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* ------------------------------------------------------------------------------
* ports
vdd    vdd   0     {vdd}
ven    en    0     {vdd}
vr     vr    0     0.28
ib     ib    0     10u
vc     vcs   0     0
rc     vcs   vctrl 10k

xmap   vdd 0 vctrl vr ib en vg1 vg1 vg2 mapper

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

let law = vector(3)
let kmeas = vector(3)
let vg1v = vector(3)
let iddv = vector(3)
let index = 0
foreach vctrl 0 0.5 1.0
  alter vc dc = $vctrl
  op
  let vg1v[index] = v(vg1)
  let iddv[index] = -i(vdd)
  ac lin 1 1k 1k
  let kmeas[index] = real(v(t2)) / real(v(t1))
  let law[index] = 0.85 - 0.65 * $vctrl
  let index = index + 1
end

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
