* ------------------------------------------------------------------------------
* duilex.spice
* Duilex top level, two halves and shared blocks
* ------------------------------------------------------------------------------
* The servo loops close here (vg1 to vg1r, vshn to vshnr, vshp to vshpr, vtg to
* vtgr, vr to vrs), so the stability bench can open each one at a block port.

.subckt duilex VDD VSS INP INN OUTP OUTN VCTRL EN IBIAS

* shared bias, reference and control
xbias VDD VSS IBIAS EN ena vr vr ib_pp ib_pn ib_op ib_on ib_map xp xn xcm bias
xmap  VDD VSS VCTRL vr ib_map ena vg1 vg1 vg2 mpv mpv mpg mpg mnm mnm mapper

* P half
xprep VDD VSS INP vr vg1 ib_pp ena oap obp xcm xp vshnp vshnp vshpp vshpp vtgp vtgp prevga
xattp VDD VSS oap obp oap obp vr vg1 vg2 ib_op ena OUTP atten

* N half
xpren VDD VSS INN vr vg1 ib_pn ena oan obn xcm xn vshnn vshnn vshpn vshpn vtgn vtgn prevga
xattn VDD VSS oan obn oan obn vr vg1 vg2 ib_on ena OUTN atten

* wire loads
cw_vr  vr  VSS 40f
cw_vg1 vg1 VSS 30f
cw_vg2 vg2 VSS 20f
cw_ena ena VSS 30f
cw_xcm xcm VSS 10f
.ends duilex
