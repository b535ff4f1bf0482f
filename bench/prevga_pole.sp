prevga block testbench, pole of x at the clamped maximum gain
* ------------------------------------------------------------------------------
* prevga_pole.sp
* Impedance of x on one pre-VGA half
* ------------------------------------------------------------------------------
* The bias block with its bandgap sets VR and ib, and the mapper sets vg1
* with VCTRL at VDD, where k sits on its floor and R1 is largest. A slow
* bench loop on xcm holds x at VR in place of the common-mode loop, as in the
* model bench. A test current into x gives its impedance, and x_pole_mhz is
* the frequency at which that falls 3 dB below its value at 1 MHz.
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
xbias  vdd 0 ibias en ena vr vr ib ibn ibo ibon ibm vr vr xcmb bias
xmap   vdd 0 vdd vr ibm ena vg1 vg1 vg2 mapper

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
ac dec 40 1meg 20g
let zdb = db(v(x))
let zx_kohm = mag(v(x)[0])/1e3
let vx_v = real(v(x)[0])
let vg1_v = real(v(vg1)[0])

* -3 dB point, first fall below the value at 1 MHz
let index = 0
let found = 0
let count = length(zdb)
while index < count - 1
  if found = 0
    if zdb[index + 1] < zdb[0] - 3
      let below = zdb[index + 1] - (zdb[0] - 3)
      let above = zdb[index] - (zdb[0] - 3)
      let fa = log10(real(frequency[index]))
      let fb = log10(real(frequency[index + 1]))
      let x_pole_mhz = 10^(fa + (fb - fa)*above/(above - below))/1e6
      let found = 1
    end
  end
  let index = index + 1
end
if found = 0
  echo prevga_pole: no -3 dB point below 20 GHz
  quit 1
end

print vx_v vg1_v zx_kohm x_pole_mhz
.endc
.end
