* model_atten: attenuator driven as by the pre-VGA copies, at two settings
* ------------------------------------------------------------------------------
* vg1 takes the mapper's output at VCTRL 0 (vg1_low) and at VDD (vg1_high),
* with vg2 at VDD. An equal current into na and nb gives the node responses
* and the output current at each setting, then the output noise at 10 MHz.
* With the OTA disabled, R1 and R2 are then read alone at 1 MHz with both
* gates at each setting. The model bench sets vr, vg1_low and vg1_high, and
* runs the attenuator as extracted from its layout.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/xres.spice
.include spice/ota.spice
.include spice/atten.spice
.include spice/bandgap.spice
.include spice/bias.spice

.param vdd=1.2 vr=0.28 vg1_low=1.109 vg1_high=0.743
.option num_threads=1

vdd    vdd   0     {vdd}
ven    en    0     {vdd}
vr     vr    0     {vr}
vg1    vg1   0     {vg1_low}
vg2    vg2   0     {vdd}
vlow   setlow  0   {vg1_low}
vhigh  sethigh 0   {vg1_high}
xdut   vdd 0 na nb na nb vr vg1 vg2 ib ena out atten

* bias block, attenuator sink only
ibias  vdd   ibias 20u
xbias  vdd 0 ibias en ena vrb vrb vdd vdd ib vdd vdd vrb vrb xcmb bias

* one equal current into na and into nb, Norton sources of 50 kOhm to vr
vcm    cm    0     {vr}
rsa    cm    sa    50k  noisy=0
isa    0     sa    dc 0 ac 1
vsna   sa    na    0
rsb    cm    sb    50k  noisy=0
isb    0     sb    dc 0 ac 1
vsnb   sb    nb    0

* rppd load of 1 kOhm to 0.6 V
vload  load  0     0.6
vsout  out   loadp 0
xrl    loadp load  0 rppd w=0.5u l=1.7u

* output current into a noiseless 1 Ohm
fno    nout  0     vsout 1
rno    nout  0     1     noisy=0

.control
set num_threads=1
let low = @vlow[dc]
let high = @vhigh[dc]
set low = "$&low"
set high = "$&high"

* responses at the two settings
ac dec 4 1meg 1g
write atten_0.raw v(na) v(nb) i(vsna) i(vsnb) i(vsout)
destroy all
alter vg1 dc = $high
ac dec 4 1meg 1g
write atten_1.raw v(na) v(nb) i(vsna) i(vsnb) i(vsout)
destroy all

* output noise at the second setting
noise v(nout) isa lin 1 10meg 10meg
setplot noise1
let onoise = onoise_spectrum
write atten_noise.raw onoise
destroy all

* transresistors alone, OTA disabled, both gates at each setting
alter ven dc = 0
set appendwrite
alter vg1 dc = $low
alter vg2 dc = $low
ac lin 1 1meg 1meg
write cells.raw v(na) v(nb) i(vsna) i(vsnb)
destroy all
alter vg1 dc = $high
alter vg2 dc = $high
ac lin 1 1meg 1meg
write cells.raw v(na) v(nb) i(vsna) i(vsnb)
destroy all
.endc
.end
