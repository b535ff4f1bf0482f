* prevga: pre-VGA levels, copy gm against R2 and servo settling
* ------------------------------------------------------------------------------
* The top level is wired here from its blocks, as in duilex.spice, so that
* each pre-VGA half draws from a supply source of its own. Operating point at
* VCTRL 1.0 V with the signal off. x_err is the residue of the x common-mode
* loop, rep_* the error of the two replica servos, imbalance the DC current
* that each copy leaves in na or nb, and unit_ua the current of one branch of
* the constant-gm loop. r2_kohm is read from a test cell at vg2 and vr with an
* ac current and no dc, and g0 is gm_copy_ms times it. The transient starts
* disabled and EN rises at 50 ns.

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
.include bench/harness.spice

* ------------------------------------------------------------------------------
* top level
xbias VDD VSS IBIAS EN ena vr vr ib_pp ib_pn ib_op ib_on ib_map xp xn xcm bias
xmap  VDD VSS VCTRL vr ib_map ena vg1 vg1 vg2 mapper

vsupp VDD vddp 0
xprep vddp VSS INP vr vg1 vg2 ib_pp ena oap obp xcm xp vshnp vshnp vshpp vshpp vgmp vgmp prevga
xattp VDD VSS oap obp oap obp vr vg1 vg2 ib_op ena OUTP atten

vsupn VDD vddn 0
xpren vddn VSS INN vr vg1 vg2 ib_pn ena oan obn xcm xn vshnn vshnn vshpn vshpn vgmn vgmn prevga
xattn VDD VSS oan obn oan obn vr vg1 vg2 ib_on ena OUTN atten

cw_vr  vr  VSS 40f
cw_vg1 vg1 VSS 30f
cw_vg2 vg2 VSS 20f
cw_ena ena VSS 30f
cw_xcm xcm VSS 10f

* ------------------------------------------------------------------------------
* R2 test cell
evr   tvr  0    vr   0 1
evg2  tvg2 0    vg2  0 1
xtr2  tr2  tvr  tvg2 0 xres
itr2  0    tr2  dc 0 ac 1n

.param vdd=1.2 ain=0 fin=1meg en0=0 en1={vdd} ten=50n
.param vctrl=1.0 vctrl2=1.0 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
alter isp acmag = 0
alter isn acmag = 0

* ------------------------------------------------------------------------------
* levels and currents
op
let x_err_p_mv = (v(xp) - v(vr))*1e3
let x_err_n_mv = (v(xn) - v(vr))*1e3
let in_v = v(INP)
let gate_n_v = v(xprep.gn)
let gate_p_v = v(xprep.gp)
let rep_n_mv = (v(xprep.rn) - v(vr))*1e3
let rep_p_mv = (v(xprep.rp) - v(vr))*1e3
let vr_v = v(vr)
let copy_p_ua = @n.xprep.xmpa.nsg13_lv_pmos[ids]*1e6
let copy_n_ua = @n.xprep.xmna.nsg13_lv_nmos[ids]*1e6
let imbalance_ua = copy_p_ua - copy_n_ua
let gm_copy_ms = (@n.xprep.xmpa.nsg13_lv_pmos[gm] + @n.xprep.xmna.nsg13_lv_nmos[gm])*1e3
let unit_ua = @n.xprep.xml1.nsg13_lv_nmos[ids]*1e6
let idd_ma = -i(vdd)*1e3
let idd_prevga_p_ua = i(vsupp)*1e6
let idd_prevga_n_ua = i(vsupn)*1e6
let idd_prevga_ua = idd_prevga_p_ua + idd_prevga_n_ua
print x_err_p_mv x_err_n_mv in_v gate_n_v gate_p_v rep_n_mv rep_p_mv vr_v
print copy_p_ua copy_n_ua imbalance_ua gm_copy_ms unit_ua
print idd_ma idd_prevga_p_ua idd_prevga_n_ua idd_prevga_ua

* ------------------------------------------------------------------------------
* R2 and G0
ac lin 1 1k 1k
let r2_kohm = real(v(tr2))/1e-9/1e3
let g0 = op1.gm_copy_ms*r2_kohm
print r2_kohm g0
destroy all

* ------------------------------------------------------------------------------
* servo settling after EN
* Each node is timed from the 50% point of EN to its last exit from 1% of
* its level at the end of the run. t_servo_own_ns is timed from the later of
* VR and the bias current instead.
save v(EN) v(vr) v(vshnp) v(vshpp) @n.xprep.xmpa.nsg13_lv_pmos[ids] @n.xprep.xmna.nsg13_lv_nmos[ids] @n.xprep.xml1.nsg13_lv_nmos[ids]
tran 0.5n 1.5u 0 0.5n
meas tran t_en when v(EN)=0.6 rise=1
let copy_p = @n.xprep.xmpa.nsg13_lv_pmos[ids]
let copy_n = @n.xprep.xmna.nsg13_lv_nmos[ids]
let unit = @n.xprep.xml1.nsg13_lv_nmos[ids]
let settle = vector(6)
let index = 0
foreach node v(vr) unit v(vshnp) v(vshpp) copy_p copy_n
  let wave = $node
  let error = abs(wave/wave[length(wave) - 1] - 1)
  meas tran t_last when error=0.01 fall=last
  let settle[index] = (t_last - t_en)*1e9
  let index = index + 1
end
let t_vr_ns = settle[0]
let t_unit_ns = settle[1]
let t_vshn_ns = settle[2]
let t_vshp_ns = settle[3]
let t_copy_p_ns = settle[4]
let t_copy_n_ns = settle[5]
let t_servo_ns = max(max(t_vshn_ns, t_vshp_ns), max(t_copy_p_ns, t_copy_n_ns))
let t_servo_own_ns = t_servo_ns - max(t_vr_ns, t_unit_ns)
print t_vr_ns t_unit_ns t_vshn_ns t_vshp_ns t_copy_p_ns t_copy_n_ns t_servo_ns t_servo_own_ns
.endc
.end
