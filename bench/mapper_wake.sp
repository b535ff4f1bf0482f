mapper block testbench, wake-up of vg1
* ------------------------------------------------------------------------------
* mapper_wake.sp
* Mapper vg1 wake-up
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
* wake-up, en edge to vg1 within 5 mV of its value at 2.5 us
* Each run's plot is destroyed before the next, so a failed measurement
* leaves no old value behind and voids the run.
foreach vctrl 0 1.0
  alter vc dc = $vctrl
  save v(vg1) v(en)
  tran 0.2n 2.5u 0 0.5n
  let vfinal = v(vg1)[length(v(vg1)) - 1]
  let verr = abs(v(vg1) - vfinal)
  meas tran ten when v(en)=0.6 rise=1
  meas tran tout when verr=5m cross=last
  let twake = (tout - ten) * 1e9
  set twake_$vctrl = "$&twake"
  destroy all
end

echo t_wake_vctrl0_ns = $twake_0
echo t_wake_vctrl1_ns = $twake_1.0
.endc
.end
.end
