prevga block testbench, pole of x at the clamped maximum gain
* ------------------------------------------------------------------------------
* prevga_pole.sp
* Impedance of x on one pre-VGA half
* ------------------------------------------------------------------------------
* The bias block with its bandgap sets ib, and the mapper sets the level of
* vg1 with VCTRL at VDD, where k sits on its floor and R1 is largest. VR is
* an ideal 0.28 V, because the copies return their current to it. A slow
* bench loop on xcm holds x at VR in place of the common-mode loop, as in the
* model bench. A test current into x gives its admittance, and x_pole_mhz is
* the conductance at 1 MHz over 2 pi C_x, with C_x fitted to the susceptance
* at 31.6, 100 and 316 MHz, which is how the model reads pre_pole.
.option num_threads=1
.option method=gear reltol=1e-4
.include spice/xres.spice
.include spice/prevga.spice
.include spice/mapper.spice
.include spice/bandgap.spice
.include spice/bias.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2

* ------------------------------------------------------------------------------
* supplies, bias and mapper
vdd    vdd   0     {vdd}
vbb    vbb   0     {vdd}
ven    en    0     {vdd}

ibref  pref  0     20u
xmbd   pref  pref  vbb  vbb  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbo   ibias pref  vbb  vbb  sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbias  vdd 0 ibias en ena vrb vrb ib vdd vdd vdd ibm vrb vrb xcmb bias
vr     vr    0     0.28
xmap   vdd 0 vdd vr ibm ena vg1m vg1m vg2 pv pv pg pg nm nm mapper

* vg1 from a source set to the mapper's level, so that x sees it as the
* four R1 cells and the wire of the macro hold it
vg1    vg1   0     0.7

* ------------------------------------------------------------------------------
* pre-VGA half, copies returned to VR as the attenuator holds them
xpre   vdd 0 in vr vg1 ib ena oa ob xcm x vshn vshn vshp vshp vtg vtg prevga
voa    oa    vr    0
vob    ob    vr    0

* Norton input as in the harness
vcmi   cmi   0     0.75
rsp    cmi   srcp  50k  noisy=0
csp    srcp  0     50f
vsin   srcp  in    0

* x held at VR by a loop that is open above a few uHz, bounded to the rails
bcm    cml   0     v = {vdd}/2*(1 + tanh(1000*(v(x) - v(vr))))
rcm    cml   xcm   1meg
ccm    xcm   0     1

* gate of the common-mode pair on x, as in the bias block
vct    ct    0     {0.66*vdd}
vcd    cd    0     0.45
xmcml  cd    x     ct   ct   sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* test current into x
ix     0     x     dc 0 ac 1

.control
set num_threads=1
op
let vg1_v = v(vg1m)
set vg1_text = "$&vg1_v"
alter vg1 dc = $vg1_text
destroy all
op
let vx_v = v(x)
set vx_text = "$&vx_v"
destroy all

ac dec 40 1meg 1g
let vx_v = $vx_text
let vg1_v = $vg1_text
let y = 1/v(x)
let g_x_us = real(y[0])*1e6

* capacitance through zero at 31.6, 100 and 316 MHz, 40 points a decade from 1 MHz
let omega = 2*pi*real(frequency)
let fit = omega[60]*imag(y[60]) + omega[80]*imag(y[80]) + omega[100]*imag(y[100])
let norm = omega[60]^2 + omega[80]^2 + omega[100]^2
let c_x_ff = fit/norm*1e15
let x_pole_mhz = g_x_us/(2*pi*c_x_ff)*1e3
print vx_v vg1_v g_x_us c_x_ff x_pole_mhz
.endc
.end
