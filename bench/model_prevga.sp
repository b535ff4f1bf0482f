* model_prevga: one pre-VGA half at the two mapper settings, neighbours as sources
* ------------------------------------------------------------------------------
* vg1 takes the mapper's output at VCTRL 0 (vg1_low) and at VDD (vg1_high).
* At each setting three .ac runs give the input-to-copy transfer, the
* admittance of x from a test current, and the copy's output admittance from
* 1 V on oa. Then the output noise of the copy at 10 MHz at the second
* setting. The model bench sets vr, vg1_low and vg1_high.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/xres.spice
.include spice/prevga.spice
.include spice/bandgap.spice
.include spice/bias.spice

.param vdd=1.2 vr=0.28 vg1_low=1.109 vg1_high=0.743
.option num_threads=1

vdd    vdd   0     {vdd}
ven    en    0     {vdd}
vr     vr    0     {vr}
vg1    vg1   0     {vg1_low}
vhigh  sethigh 0   {vg1_high}
voa    oa    0     {vr} ac 0
vob    ob    0     {vr}
xpre   vdd 0 in vr vg1 ib ena oa ob xcm x vshn vshn vshp vshp vtg vtg prevga

* bias block, pre-VGA sink only
ibias  vdd   ibias 20u
xbias  vdd 0 ibias en ena vrb vrb ib vdd vdd vdd vdd vrb vrb xcmb bias

* x held at vr by a slow bench loop on xcm in place of the common-mode loop,
* open above a few uHz so that it leaves the differential response alone. The
* loop is bounded to the rails, because a linear one found a second operating
* point with xcm at -277 V.
bcm    cml   0     v = {vdd}/2*(1 + tanh(1000*(v(x) - v(vr))))
rcm    cml   xcm   1meg
ccm    xcm   0     1

* gate of the common-mode pair on x, as in the bias block
vct    ct    0     {0.66*vdd}
vcd    cd    0     0.45
xmcml  cd    x     ct   ct   sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* test current at x, off during the input runs
ix     0     x     dc 0 ac 0

* Norton input as in the harness
vcmi   cmi   0     0.75
rsp    cmi   srcp  50k  noisy=0
csp    srcp  0     50f
iin    0     srcp  dc 0 ac 1
vsin   srcp  in    0

* copy output current into a noiseless 1 Ohm
fno    nout  0     voa   1
rno    nout  0     1     noisy=0

.control
set num_threads=1
let high = @vhigh[dc]
set high = "$&high"

* setting 0
ac dec 4 1meg 1g
write prevga_0.raw v(x) i(vsin) i(voa)
destroy all
alter @iin[acmag] = 0
alter @ix[acmag] = 1
ac dec 4 1meg 1g
write node_0.raw v(x)
destroy all
alter @ix[acmag] = 0
alter @voa[acmag] = 1
ac dec 4 1meg 1g
write copy_0.raw v(oa) i(voa)
destroy all
alter @voa[acmag] = 0
alter @iin[acmag] = 1

alter vg1 dc = $high

* setting 1
ac dec 4 1meg 1g
write prevga_1.raw v(x) i(vsin) i(voa)
destroy all
alter @iin[acmag] = 0
alter @ix[acmag] = 1
ac dec 4 1meg 1g
write node_1.raw v(x)
destroy all
alter @ix[acmag] = 0
alter @voa[acmag] = 1
ac dec 4 1meg 1g
write copy_1.raw v(oa) i(voa)
destroy all
alter @voa[acmag] = 0
alter @iin[acmag] = 1

* copy noise at the second setting
noise v(nout) iin lin 1 10meg 10meg
setplot noise1
let onoise = onoise_spectrum
write prevga_noise.raw onoise
.endc
.end
