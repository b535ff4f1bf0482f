Bias block testbench
* ------------------------------------------------------------------------------
* bias.sp
* Bias block levels, currents, wake-up and VR impedance
* ------------------------------------------------------------------------------
.option num_threads=1
.option method=gear reltol=1e-4
.include spice/bias.spice
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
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

* enable, low until 100 ns and after 1.1 us
ven     enin   0      dc {vdd} pulse(0 {vdd} 100n 200p 200p 1u 2u)
ren     enin   en     500

* ------------------------------------------------------------------------------
* block
xbias   vdd vss ibias en ena vr vr ib_pp ib_pn ib_op ib_on ib_map xp xn xcm bias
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
.control
save v(vr) v(xcm) v(xp) v(xn) i(vdd) i(vss) i(vmpp) i(vmpn) i(vmop) i(vmon) i(vmmap)
tran 0.2n 1.6u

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
meas tran idd_off2 find i(vdd) at=1.55u
meas tran iss_off2 find i(vss) at=1.55u
let idd_off_ua = abs(idd_off1)
foreach value $&iss_off1 $&idd_off2 $&iss_off2
  if abs($value) > idd_off_ua
    let idd_off_ua = abs($value)
  end
end
let idd_off_ua = idd_off_ua*1e6

* wake-up, last time vr or xcm lies outside 1% of its settled value
let error_vr  = abs(v(vr)/vr_v - 1)
let error_xcm = abs(v(xcm)/xcm_v - 1)
let error_max = (error_vr + error_xcm + abs(error_vr - error_xcm))/2
let count = length(time)
let index = 0
let t_last = 100.1n
while index < count
  if time[index] > 100.1n
    if time[index] < 1.05u
      if error_max[index] > 0.01
        let t_last = time[index]
      end
    end
  end
  let index = index + 1
end
let t_wake_ns = (t_last - 100.1n)*1e9

echo "vr_v = $&vr_v"
echo "xcm_v = $&xcm_v"
echo "x_err_mv = $&x_err_mv"
echo "ib_ua = $&ib_ua"
echo "ib_min_ua = $&ib_min_ua"
echo "ib_max_ua = $&ib_max_ua"
echo "idd_on_ua = $&idd_on_ua"
echo "idd_off_ua = $&idd_off_ua"
echo "t_wake_ns = $&t_wake_ns"

* output impedance of vr
ac lin 1 10meg 10meg
let vr_zout_ohm = mag(v(vr))/1u
echo "vr_zout_ohm = $&vr_zout_ohm"
.endc
.end
