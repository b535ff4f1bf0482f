Bias block testbench
* ------------------------------------------------------------------------------
* bias.sp
* Bias block levels, currents, wake-up, VR drift and loop margins
* ------------------------------------------------------------------------------
.option num_threads=1
.option method=gear reltol=1e-4
.include spice/bandgap.spice
.include spice/bias.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.param vdd=1.2

* ------------------------------------------------------------------------------
* supplies, loads on vload so that vdd carries the block alone
vdd     vdd    0      {vdd}
vss     vss    0      0
vload   vload  0      {vdd}
vbench  vbench 0      {vdd}

* ibias from a bench mirror
iref    bref   0      20u
xmbd    bref   bref   vbench vbench sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmbm    ibias  bref   vbench vbench sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* enable, high from 100 ns to 1.1 us and again after 100 ns low
ven     enin   0      dc {vdd} pwl(0 0 100n 0 100.2n {vdd} 1.1u {vdd} 1.1002u 0
+                     1.2u 0 1.2002u {vdd} 2.2u {vdd} 2.2002u 0)
ren     enin   en     500

* ------------------------------------------------------------------------------
* block, VR loop opened at vrs for the loop gain
xbias   vdd vss ibias en ena vr vrs ib_pp ib_pn ib_op ib_on ib_map xp xn xcm bias
vbrkvr  vrs    vr     dc 0 ac 0
ibrkvr  0      vr     dc 0 ac 0
cena    ena    0      150f
iac     0      vr     dc 0 ac 1u

* pmos diode loads on the sinks
vmpp    ldpp   ib_pp  0
xmldpp  ldpp   ldpp   vload  vload  sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlopp  ldpp   ena    vload  vload  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vmpn    ldpn   ib_pn  0
xmldpn  ldpn   ldpn   vload  vload  sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlopn  ldpn   ena    vload  vload  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vmop    ldop   ib_op  0
xmldop  ldop   ldop   vload  vload  sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmloop  ldop   ena    vload  vload  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vmon    ldon   ib_on  0
xmldon  ldon   ldon   vload  vload  sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmloon  ldon   ena    vload  vload  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
vmmap   ldmap  ib_map 0
xmldmap ldmap  ldmap  vload  vload  sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmlomap ldmap  ena    vload  vload  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pre-VGA x plants
* Each x source copies twice its ib sink current, as the pre-VGA input stage
* does. A fixed 20 uA source would push x and vr far above VDD while xcm is
* still low at wake-up.
fxp     vload  xp     vmpp   2
xmxp    xp     xcm    0      0      sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrxp    xp     vr     0      rppd w=1u l=7.5u
cxp     xp     0      5f
fxn     vload  xn     vmpn   2
xmxn    xn     xcm    0      0      sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrxn    xn     vr     0      rppd w=1u l=7.5u
cxn     xn     0      5f

* ------------------------------------------------------------------------------
* bandgap copy with its loop opened between the amplifier and the core gates
* The copy is enabled throughout and takes nbias from a diode like the
* block's, so that its amplifier and start-up run at the block's currents.
ibgref  vbench bgnb   20u
xmbgd   bgnb   bgnb   0      0      sg13_lv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xbgl    vbench 0 vbench 0 bgnb bgref bgret bgfwd bandgap
vbrkbg  bgfwd  bgret  dc 0 ac 0
ibrkbg  0      bgret  dc 0 ac 0

* ------------------------------------------------------------------------------
.control
save v(vr) v(xcm) v(xp) v(xn) i(vdd) i(vss) i(vmpp) i(vmpn) i(vmop) i(vmon) i(vmmap)
tran 0.2n 2.6u

* settled levels
meas tran vr_v    find v(vr)  at=1.05u
meas tran xcm_v   find v(xcm) at=1.05u
meas tran xp_v    find v(xp)  at=1.05u
meas tran xn_v    find v(xn)  at=1.05u
meas tran idd_a   find i(vdd) at=1.05u
meas tran ipp     find i(vmpp)  at=1.05u
meas tran ipn     find i(vmpn)  at=1.05u
meas tran iop     find i(vmop)  at=1.05u
meas tran ion     find i(vmon)  at=1.05u
meas tran imap    find i(vmmap) at=1.05u
let x_err_mv  = ((xp_v + xn_v)/2 - vr_v)*1000
let idd_on_ua = -idd_a*1e6
let ib_ua     = (ipp + ipn + iop + ion + imap)/5*1e6
let ib_min_ua = ipp*1e6
let ib_max_ua = ipp*1e6
foreach value $&ipn $&iop $&ion $&imap
  if $value*1e6 < ib_min_ua
    let ib_min_ua = $value*1e6
  end
  if $value*1e6 > ib_max_ua
    let ib_max_ua = $value*1e6
  end
end

* leakage, before the first edge and after the last
meas tran idd_off1 find i(vdd) at=90n
meas tran iss_off1 find i(vss) at=90n
meas tran idd_off2 find i(vdd) at=2.55u
meas tran iss_off2 find i(vss) at=2.55u
let idd_off_ua = abs(idd_off1)
foreach value $&iss_off1 $&idd_off2 $&iss_off2
  if abs($value) > idd_off_ua
    let idd_off_ua = abs($value)
  end
end
let idd_off_ua = idd_off_ua*1e6

* settling after each EN edge, from the last time a node leaves its band
* The band is 2 mV for vr and 1% for xcm and for every sink current. The
* re-enable follows 100 ns low and is read against its own final value.
set edges = ( first again )
foreach index 1 2
  let t_edge = 100.1n + ($index - 1)*1.1u
  let t_final = 1.05u + ($index - 1)*1.1u
  meas tran vr_end  find v(vr)  at=$&t_final
  meas tran xcm_end find v(xcm) at=$&t_final
  let error_vr  = abs(v(vr) - vr_end)
  let error_xcm = abs(v(xcm)/xcm_end - 1)
  let error_ib  = 0*time
  foreach sink vmpp vmpn vmop vmon vmmap
    meas tran sink_end find i($sink) at=$&t_final
    let error_sink = abs(i($sink)/sink_end - 1)
    let error_ib = (error_ib + error_sink + abs(error_ib - error_sink))/2
  end
  let error_wake = (error_vr/vr_end + error_xcm + abs(error_vr/vr_end - error_xcm))/2
  meas tran t_vr   when error_vr=2m     cross=last from=$&t_edge to=$&t_final
  meas tran t_ib   when error_ib=0.01   cross=last from=$&t_edge to=$&t_final
  meas tran t_xcm  when error_xcm=0.01  cross=last from=$&t_edge to=$&t_final
  meas tran t_wake when error_wake=0.01 cross=last from=$&t_edge to=$&t_final
  set edge = $edges[$index]
  let t_vr_{$edge}_ns   = (t_vr - t_edge)*1e9
  let t_ib_{$edge}_ns   = (t_ib - t_edge)*1e9
  let t_xcm_{$edge}_ns  = (t_xcm - t_edge)*1e9
  let t_wake_{$edge}_ns = (t_wake - t_edge)*1e9
end

echo "vr_v = $&vr_v"
echo "xcm_v = $&xcm_v"
echo "x_err_mv = $&x_err_mv"
echo "ib_ua = $&ib_ua"
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "t_wake_ns = $&t_wake_first_ns"
echo "t_vr_ns = $&t_vr_first_ns"
echo "t_ib_ns = $&t_ib_first_ns"
echo "t_xcm_ns = $&t_xcm_first_ns"
echo "t_wake_again_ns = $&t_wake_again_ns"
echo "t_vr_again_ns = $&t_vr_again_ns"
echo "t_ib_again_ns = $&t_ib_again_ns"
echo "t_xcm_again_ns = $&t_xcm_again_ns"

* output impedance of vr
save v(vrs) v(bgfwd) v(bgret) i(vbrkvr) i(vbrkbg)
ac lin 1 10meg 10meg
let vr_zout_ohm = mag(v(vr))/1u
echo "vr_zout_ohm = $&vr_zout_ohm"
alter iac acmag = 0

* loop gains, Tian's double injection at vrs and at the bandgap gates
set loops    = ( vr bg )
set forwards = ( vrs bgfwd )
set returns  = ( vr bgret )
foreach index 1 2
  set loop    = $loops[$index]
  set forward = $forwards[$index]
  set return  = $returns[$index]
  alter vbrk$loop acmag = 1
  ac dec 20 1k 10g
  set voltage_plot = $curplot
  let tv = -v($return)/v($forward)
  alter vbrk$loop acmag = 0
  alter ibrk$loop acmag = 1
  ac dec 20 1k 10g
  let ti = (i(vbrk$loop) + 1)/(-i(vbrk$loop))
  alter ibrk$loop acmag = 0
  let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
  let tmag = mag(t)
  let tphase = cph(t)*180/pi
  meas ac crossing when tmag=1 fall=1
  meas ac phase_crossing find tphase at=crossing
  let margin = 180 + phase_crossing
  let crossing_mhz = crossing/1e6
  set margin_value = "$&margin"
  set crossing_value = "$&crossing_mhz"
  setplot const
  let pm_{$loop}_deg = $margin_value
  let fc_{$loop}_mhz = $crossing_value
end
echo "pm_vr_deg = $&pm_vr_deg"
echo "fc_vr_mhz = $&fc_vr_mhz"
echo "pm_bg_deg = $&pm_bg_deg"
echo "fc_bg_mhz = $&fc_bg_mhz"

* vr over supply and temperature at this process, enabled
let vr_min_v = 10
let vr_max_v = 0
foreach celsius -20 27 85
  option temp=$celsius
  foreach supply 1.14 1.2 1.26
    alter vdd dc = $supply
    alter vload dc = $supply
    alter vbench dc = $supply
    op
    let level = v(vr)
    if level < vr_min_v
      let vr_min_v = level
    end
    if level > vr_max_v
      let vr_max_v = level
    end
  end
end
let vr_spread_pct = (vr_max_v - vr_min_v)/((vr_max_v + vr_min_v)/2)*100
echo "vr_min_v = $&vr_min_v"
echo "vr_max_v = $&vr_max_v"
echo "vr_spread_pct = $&vr_spread_pct"
.endc
.end
