* model_mapper: mapper law with VR at the whole circuit's VR
* ------------------------------------------------------------------------------
* VCTRL is swept from 0 to VDD in 48 steps with the mapper's bias from the
* bias block, whose own VR and x loop run on a node of their own. k, and the
* conductance of the middle cell of each replica chain, are read from the
* replica currents and drops. The model bench sets vr to the mean VR of the
* law sweep.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/xres.spice
.include spice/mapper.spice
.include spice/bandgap.spice
.include spice/bias.spice

.param vdd=1.2 vr=0.28
.option num_threads=1

vdd    vdd   0     {vdd}
ven    en    0     {vdd}
vr     vr    0     {vr}
vc     vcs   0     0
rc     vcs   vctrl 10k
xmap   vdd 0 vctrl vr ib ena vg1 vg1 vg2 pv pv pg pg nm nm mapper

* bias block, mapper sink only
ibias  vdd   ibias 20u
xbias  vdd 0 ibias en ena vrb vrb vdd vdd vdd vdd ib vrb vrb xcmb bias

* vg1 load, four R1 cells and wire
xload1 vr    vr    vg1  0    xres
xload2 vr    vr    vg1  0    xres
xload3 vr    vr    vg1  0    xres
xload4 vr    vr    vg1  0    xres
cw_vg1 vg1   0     40f

.control
set num_threads=1
let top = @vdd[dc]
let step = top/48
set top = "$&top"
set step = "$&step"
save v(vcs) v(vg1) v(vg2) v(xmap.a1) v(xmap.a2) v(xmap.m) v(xmap.r1a) v(xmap.r1b) v(xmap.r2a) v(xmap.r2b) @n.xmap.xmi0.nsg13_lv_pmos[ids] @n.xmap.xmik.nsg13_lv_pmos[ids] @n.xmap.xmfl.nsg13_lv_pmos[ids]
dc vc 0 $top $step
let control = v(vcs)
settype notype control
let current_r2 = abs(@n.xmap.xmi0.nsg13_lv_pmos[ids])
let current_r1 = abs(@n.xmap.xmik.nsg13_lv_pmos[ids]) + abs(@n.xmap.xmfl.nsg13_lv_pmos[ids])
let drop_r2 = v(xmap.a2) - v(xmap.m)
let drop_r1 = v(xmap.a1) - v(xmap.m)
let cell_r2 = v(xmap.r2a) - v(xmap.r2b)
let cell_r1 = v(xmap.r1a) - v(xmap.r1b)
settype notype current_r1 current_r2 drop_r1 drop_r2 cell_r1 cell_r2
write mapper.raw control v(vg1) v(vg2) current_r1 current_r2 drop_r1 drop_r2 cell_r1 cell_r2
.endc
.end
