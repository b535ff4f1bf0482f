* prevga: pre-VGA levels and copy currents in the whole circuit
* ------------------------------------------------------------------------------
* Operating point at VCTRL 1.0 V with the signal off. x_err is the residue of
* the x common-mode loop, rep_* the error of the two replica servos, and
* imbalance the DC current that each copy leaves in na or nb.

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

.param vdd=1.2 ain=0 fin=1meg en0={vdd} en1={vdd} ten=0
.param vctrl=1.0 vctrl2=1.0 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
op
let x_err_p_mv = (v(xdut.xp) - v(xdut.vr))*1e3
let x_err_n_mv = (v(xdut.xn) - v(xdut.vr))*1e3
let in_v = v(INP)
let gate_n_v = v(xdut.xprep.gn)
let gate_p_v = v(xdut.xprep.gp)
let rep_n_mv = (v(xdut.xprep.rn) - v(xdut.vr))*1e3
let rep_p_mv = (v(xdut.xprep.rp) - v(xdut.vr))*1e3
let vr_v = v(xdut.vr)
let copy_p_ua = @n.xdut.xprep.xmpa.nsg13_lv_pmos[ids]*1e6
let copy_n_ua = @n.xdut.xprep.xmna.nsg13_lv_nmos[ids]*1e6
let imbalance_ua = copy_p_ua - copy_n_ua
let gm_copy_ms = (@n.xdut.xprep.xmpa.nsg13_lv_pmos[gm] + @n.xdut.xprep.xmna.nsg13_lv_nmos[gm])*1e3
let idd_ma = -i(vdd)*1e3
print x_err_p_mv x_err_n_mv in_v gate_n_v gate_p_v rep_n_mv rep_p_mv vr_v copy_p_ua copy_n_ua imbalance_ua gm_copy_ms idd_ma
.endc
.end
