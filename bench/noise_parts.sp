* noise_parts: input-referred noise at VCTRL = VDD, by contributor
* ------------------------------------------------------------------------------
* Every figure is in pA/rtHz at 10 MHz and referred to the input. The output
* noise of a group's devices across the two loads is summed in power and
* divided by |Zt|, the transimpedance from I_INP - I_INN to v(loadp, loadn)
* at the same bias from .ac. The groups add in power to in_pa_rthz, and rest
* is what the named groups leave of it.
*
* The device names are those of the schematic, so this bench runs with
* --schematic (make noise-parts). The extractor renumbers the devices of
* atten, and a missing noise vector is an error.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/xres.spice
.include spice/ota.spice
.include spice/prevga.spice
.include spice/mapper.spice
.include spice/bandgap.spice
.include spice/bias.spice
.include spice/atten.spice
.include spice/duilex.spice
.include bench/harness.spice

xdut VDD VSS INP INN OUTP OUTN VCTRL EN IBIAS duilex

.param vdd=1.2 ain=0 fin=10meg en0={vdd} en1={vdd} ten=0
.param vctrl={vdd} vctrl2={vdd} tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
ac lin 1 10meg 10meg
let zt = mag((v(loadp) - v(loadn))/(i(vsinp) - i(vsinn)))

* A last argument of 1 makes .noise keep one vector for every device.
noise v(loadp, loadn) isp lin 1 10meg 10meg 1
setplot noise1
let scale = 1e12/ac1.zt
let in_pa_rthz = onoise_spectrum*scale

* ------------------------------------------------------------------------------
* pre-VGA, both halves

let input_stage = 0
let input_sink = 0
let prevga_r1 = 0
let follower = 0
let copies = 0
let batteries = 0
let battery_servos = 0
let prevga_bias = 0
foreach half xprep xpren
  foreach dev xmcs xmcg
    let input_stage = input_stage + onoise_n.xdut.{$half}.{$dev}.nsg13_lv_pmos^2
  end
  let input_sink = input_sink + onoise_n.xdut.{$half}.xmxs.nsg13_lv_nmos^2
  foreach dev xm1 xm2
    let prevga_r1 = prevga_r1 + onoise_n.xdut.{$half}.xr1.{$dev}.nsg13_lv_nmos^2
  end
  foreach dev xmfs xmf
    let follower = follower + onoise_n.xdut.{$half}.{$dev}.nsg13_lv_pmos^2
  end
  let follower = follower + onoise_n.xdut.{$half}.xmfsw.nsg13_lv_nmos^2
  foreach dev xmpa xmpb
    let copies = copies + onoise_n.xdut.{$half}.{$dev}.nsg13_lv_pmos^2
  end
  foreach dev xmna xmnb
    let copies = copies + onoise_n.xdut.{$half}.{$dev}.nsg13_lv_nmos^2
  end
  foreach dev xrn xrp
    let batteries = batteries + onoise_n.xdut.{$half}.{$dev}.nr1^2
  end
  foreach dev xmsn xmsp
    let batteries = batteries + onoise_n.xdut.{$half}.{$dev}.nsg13_lv_nmos^2
  end
  let batteries = batteries + onoise_n.xdut.{$half}.xmpu.nsg13_lv_pmos^2
  foreach dev xrnr xrpr xrrn xrrp
    let battery_servos = battery_servos + onoise_n.xdut.{$half}.{$dev}.nr1^2
  end
  foreach dev xmfsr xmfr xmpur xmrn xmpr xmstn xmsan xmsbn xmstp xmsap xmsbp
    let battery_servos = battery_servos + onoise_n.xdut.{$half}.{$dev}.nsg13_lv_pmos^2
  end
  foreach dev xmfrsw xmsnr xmspr xmnr xmrp xmsln xmson xmslp xmsop
    let battery_servos = battery_servos + onoise_n.xdut.{$half}.{$dev}.nsg13_lv_nmos^2
  end
  foreach dev xmib xmnrf xmvr xmtb xmtc xmtp xmtgb
    let prevga_bias = prevga_bias + onoise_n.xdut.{$half}.{$dev}.nsg13_lv_pmos^2
  end
  foreach dev xmnd xmvsw xmts xmtf xmtr xmtg xmtgd
    let prevga_bias = prevga_bias + onoise_n.xdut.{$half}.{$dev}.nsg13_lv_nmos^2
  end
  foreach dev xrcg xrtg
    let prevga_bias = prevga_bias + onoise_n.xdut.{$half}.{$dev}.nr1^2
  end
end

* ------------------------------------------------------------------------------
* attenuator, both halves

let ota_pair = 0
let ota_sinks = 0
let output_mirrors = 0
let atten_r = 0
foreach half xattp xattn
  foreach dev xm1a xm2a xmt1 xmt2
    let ota_pair = ota_pair + onoise_n.xdut.{$half}.xota.{$dev}.nsg13_lv_pmos^2
  end
  foreach dev xmna xmnb xmsd
    let ota_sinks = ota_sinks + onoise_n.xdut.{$half}.xota.{$dev}.nsg13_lv_nmos^2
  end
  foreach dev xmsr xmib
    let ota_sinks = ota_sinks + onoise_n.xdut.{$half}.xota.{$dev}.nsg13_lv_pmos^2
  end
  foreach dev xm1b xm2b xmp1 xmp1o
    let output_mirrors = output_mirrors + onoise_n.xdut.{$half}.xota.{$dev}.nsg13_lv_pmos^2
  end
  foreach dev xmn1 xmn1oa xmn1ob xmn1oc xmn2 xmn2oa xmn2ob xmn2oc
    let output_mirrors = output_mirrors + onoise_n.xdut.{$half}.xota.{$dev}.nsg13_lv_nmos^2
  end
  foreach cell xr1 xr2
    foreach dev xm1 xm2
      let atten_r = atten_r + onoise_n.xdut.{$half}.{$cell}.{$dev}.nsg13_lv_nmos^2
    end
  end
end

* ------------------------------------------------------------------------------
* bias sinks, loads and bench

let bias_sinks = 0
foreach dev xmkpp xmkppc xmkpn xmkpnc xmkop xmkopc xmkon xmkonc
  let bias_sinks = bias_sinks + onoise_n.xdut.xbias.{$dev}.nsg13_lv_nmos^2
end
let loads = onoise_n.xrlp.nr1^2 + onoise_n.xrln.nr1^2
let bench_ibias = onoise_n.xmbd.nsg13_lv_pmos^2 + onoise_n.xmbo.nsg13_lv_pmos^2

* ------------------------------------------------------------------------------
* input-referred figures

let named = 0
foreach group input_stage input_sink prevga_r1 follower copies batteries battery_servos prevga_bias ota_pair ota_sinks output_mirrors atten_r bias_sinks loads bench_ibias
  let named = named + {$group}
  let {$group}_pa_rthz = sqrt({$group})*scale
end
let rest_pa_rthz = sqrt(abs(onoise_spectrum^2 - named))*scale
let zt_kohm = ac1.zt/1e3
print in_pa_rthz zt_kohm
print input_stage_pa_rthz input_sink_pa_rthz prevga_r1_pa_rthz follower_pa_rthz copies_pa_rthz
print batteries_pa_rthz battery_servos_pa_rthz prevga_bias_pa_rthz
print ota_pair_pa_rthz ota_sinks_pa_rthz output_mirrors_pa_rthz atten_r_pa_rthz
print bias_sinks_pa_rthz loads_pa_rthz bench_ibias_pa_rthz rest_pa_rthz
.endc
.end
