atten block testbench, bandwidth and attenuation at k = 0.20
* ------------------------------------------------------------------------------
* atten.sp
* Attenuator alone, driven as by the pre-VGA copies
* ------------------------------------------------------------------------------
.option num_threads=1
.include spice/xres.spice
.include spice/ota.spice
.include spice/atten.spice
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
vg1    vg1   0     0.75

xdut   vdd 0 na nb na nb vr vg1 vdd ib en out atten

* ------------------------------------------------------------------------------
* drive, one equal current into na and into nb
* Each copy is a Norton source of 50 kOhm to 0.28 V, and the gain is taken on
* the pin currents behind the sense sources.
vcm    cm    0     0.28
rsa    cm    sa    50k
isa    0     sa    dc 0 ac 1
vsna   sa    na    0
rsb    cm    sb    50k
isb    0     sb    dc 0 ac 1
vsnb   sb    nb    0

* ------------------------------------------------------------------------------
* rppd load of 1 kOhm to 0.6 V
vload  load  0     0.6
vsout  out   loadp 0
xrl    loadp load  0 rppd w=0.5u l=1.7u

* ------------------------------------------------------------------------------
* k test pair
* Each cell carries 10 mV centred on vr, so its resistance is read from a dc
* current with no chord error.
vt2a   t2a   0     0.285
vt2r   t2r   0     0.275
xtest2 t2a   t2r   vdd  0    xres
vt1a   t1a   0     0.285
vt1r   t1r   0     0.275
xtest1 t1a   t1r   vg1  0    xres

.control
set num_threads=1

* ------------------------------------------------------------------------------
* vg1 for k = R2/R1 = 0.20
let top = @vdd[dc]
dc vg1 0.4 $&top 1m
let kratio = i(vt1a)/i(vt2a)
meas dc vg1_v when kratio=0.2 cross=1
set vg1_text = "$&vg1_v"
alter vg1 dc = $vg1_text
destroy all

* ------------------------------------------------------------------------------
* resistances at the chosen vg1
op
let r1_kohm = -0.01/i(vt1a)/1e3
let r2_kohm = -0.01/i(vt2a)/1e3
set r1_text = "$&r1_kohm"
set r2_text = "$&r2_kohm"
set vna_text = "$&v(na)"
set vnb_text = "$&v(nb)"
destroy all

* ------------------------------------------------------------------------------
* response of Io to the drive
ac dec 40 1meg 20g
let r1_kohm = $r1_text
let r2_kohm = $r2_text
let k = r2_kohm/r1_kohm
let vna_v = $vna_text
let vnb_v = $vnb_text
let iin = (i(vsna) + i(vsnb))/2
let h = i(vsout)/iin
let hdb = db(h)
let atten_lf_db = hdb[0]

* ideal value -1.5 Gm (R1 - R2)/(1 + Gm (R1 + R2)), which leaves out the
* output conductance of the pair and sinks on na and nb. The output copy
* carries 1.5 times the pair's floating Gm, so Gm is Io/(v(na) - v(nb))/1.5
* at 1 MHz.
let gm_ms = abs(real(i(vsout)[0]/(v(na)[0] - v(nb)[0])))*1e3/1.5
let gr1 = gm_ms*r1_kohm
let gr2 = gm_ms*r2_kohm
let ideal = -1.5*(gr1 - gr2)/(1 + gr1 + gr2)
let ideal_db = db(abs(ideal))
let lf_ratio = real(h[0])

* -3 dB point, first fall below the low-frequency value
let index = 0
let found = 0
let count = length(hdb)
while index < count - 1
  if found = 0
    if hdb[index + 1] < atten_lf_db - 3
      let below = hdb[index + 1] - (atten_lf_db - 3)
      let above = hdb[index] - (atten_lf_db - 3)
      let fa = log10(real(frequency[index]))
      let fb = log10(real(frequency[index + 1]))
      let bw_mhz = 10^(fa + (fb - fa)*above/(above - below))/1e6
      let found = 1
    end
  end
  let index = index + 1
end
if found = 0
  echo atten: no -3 dB point below 20 GHz
  quit 1
end

print k r1_kohm r2_kohm vna_v vnb_v gm_ms
print lf_ratio ideal atten_lf_db ideal_db bw_mhz
.endc
.end
