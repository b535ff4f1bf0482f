* stab: loop gain of every feedback loop at VCTRL 0 and VDD
* ------------------------------------------------------------------------------
* The top level is wired here from its blocks, with each loop opened at a
* block port by a series voltage source and a shunt current source (Tian's
* double injection). fwd* is the amplifier input side, ret* the side that
* returns to it. The attenuator loop runs through both pair gates, so it is
* opened at ina and inb of the P half together, with antiphase injections,
* and its return ratio is taken on the differential quantities. The N half is
* the mirror image of the P half and is left closed. Setting 1 is VCTRL = VDD.
* The mapper's VCTRL, unit and centring loops open at its own loop pins, and
* setting 2 reads the VCTRL loop again at VCTRL 0.5 V, where its margin is
* lowest.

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

* shared blocks
xbias VDD VSS IBIAS EN ena retvr fwdvr ib_pp ib_pn ib_op ib_on ib_map xp xn retxcm bias
xmap  VDD VSS VCTRL retvr ib_map ena retmap fwdmap vg2 retpv fwdpv retpg fwdpg retnm fwdnm mapper

* P half, attenuator pair gates opened
xprep VDD VSS INP retvr retmap ib_pp ena retatta retattb fwdxcm xp retshn fwdshn retshp fwdshp retvtg fwdvtg prevga
xattp VDD VSS retatta retattb fwdatta fwdattb retvr retmap vg2 ib_op ena OUTP atten

* N half
xpren VDD VSS INN retvr retmap ib_pn ena oan obn fwdxcm xn vshnn vshnn vshpn vshpn vtgn vtgn prevga
xattn VDD VSS oan obn oan obn retvr retmap vg2 ib_on ena OUTN atten

* top-level wire loads
cw_vr  retvr  VSS 40f
cw_vg1 retmap VSS 30f
cw_vg2 vg2    VSS 20f
cw_ena ena    VSS 30f
cw_xcm retxcm VSS 10f

* loop openings
vbrkatta fwdatta retatta dc 0 ac 0
ibrkatta 0 retatta dc 0 ac 0
vbrkattb fwdattb retattb dc 0 ac 0
ibrkattb 0 retattb dc 0 ac 0
vbrkshn fwdshn retshn dc 0 ac 0
ibrkshn 0 retshn dc 0 ac 0
vbrkshp fwdshp retshp dc 0 ac 0
ibrkshp 0 retshp dc 0 ac 0
vbrkmap fwdmap retmap dc 0 ac 0
ibrkmap 0 retmap dc 0 ac 0
vbrkxcm fwdxcm retxcm dc 0 ac 0
ibrkxcm 0 retxcm dc 0 ac 0
vbrkvr  fwdvr  retvr  dc 0 ac 0
ibrkvr  0 retvr  dc 0 ac 0
vbrkvtg fwdvtg retvtg dc 0 ac 0
ibrkvtg 0 retvtg dc 0 ac 0
vbrkpv  fwdpv  retpv  dc 0 ac 0
ibrkpv  0 retpv  dc 0 ac 0
vbrkpg  fwdpg  retpg  dc 0 ac 0
ibrkpg  0 retpg  dc 0 ac 0
vbrknm  fwdnm  retnm  dc 0 ac 0
ibrknm  0 retnm  dc 0 ac 0

.param vdd=1.2 ain=0 fin=1meg en0={vdd} en1={vdd} ten=0
.param vctrl=0 vctrl2=0 tctl=1
* Every ac analysis recomputes the operating point from cold, which is most of
* the run. KLU does it in two thirds of the time, with the same figures to
* every printed digit at ss_cold.
.option num_threads=1 reltol=1e-4 method=gear klu

.control
alter isp acmag = 0
alter isn acmag = 0
let top = @vdd[dc]
let pm_min_deg = 360
foreach setting 0 1 2
  let vset = $setting * top
  set loops = ( shn shp map xcm vr vtg pv pg nm )
  if $setting = 2
    let vset = 0.5
    set loops = ( pv )
  end
  alter vctl dc = $&vset

* attenuator at both ends, differential voltage then current injection
  if $setting < 2
    alter vbrkatta acmag = 1
    alter @vbrkattb[acphase] = 180
    alter vbrkattb acmag = 1
    ac dec 20 1k 20g
    set voltage_plot = $curplot
    let tv = -(v(retatta) - v(retattb))/(v(fwdatta) - v(fwdattb))
    alter vbrkatta acmag = 0
    alter vbrkattb acmag = 0
    alter ibrkatta acmag = 1
    alter @ibrkattb[acphase] = 180
    alter ibrkattb acmag = 1
    ac dec 20 1k 20g
    let idiff = (i(vbrkatta) - i(vbrkattb))/2
    let ti = (idiff + 1)/(-idiff)
    alter ibrkatta acmag = 0
    alter ibrkattb acmag = 0
    set loop = att
    let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
    let tmag = mag(t)
    let tphase = cph(t)*180/pi
    let dc_db = db(tmag[0])
    let margin = 180
    if tmag[0] > 1
      meas ac crossing when tmag=1 fall=1
      meas ac phase_crossing find tphase at=crossing
      let margin = 180 + phase_crossing
    end
    set margin_value = "$&margin"
    set dc_value = "$&dc_db"
    setplot const
    destroy all
    let pm_att_$setting = $margin_value
    let loop_db_att_$setting = $dc_value
    print pm_att_$setting loop_db_att_$setting
    let this_margin = $margin_value
    if this_margin < pm_min_deg
      let pm_min_deg = this_margin
    end
  end

  foreach loop $loops

*   voltage injection
    alter vbrk$loop acmag = 1
    ac dec 20 1k 20g
    set voltage_plot = $curplot
    let tv = -v(ret$loop)/v(fwd$loop)
    alter vbrk$loop acmag = 0

*   current injection
    alter ibrk$loop acmag = 1
    ac dec 20 1k 20g
    let ti = (i(vbrk$loop) + 1)/(-i(vbrk$loop))
    alter ibrk$loop acmag = 0

*   return ratio and its margin
    let t = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
    let tmag = mag(t)
    let tphase = cph(t)*180/pi
    let dc_db = db(tmag[0])
    let margin = 180
    if tmag[0] > 1
      meas ac crossing when tmag=1 fall=1
      meas ac phase_crossing find tphase at=crossing
      let margin = 180 + phase_crossing
    end
    set margin_value = "$&margin"
    set dc_value = "$&dc_db"
    setplot const
    destroy all
    let pm_{$loop}_$setting = $margin_value
    let loop_db_{$loop}_$setting = $dc_value
    print pm_{$loop}_$setting loop_db_{$loop}_$setting
    let this_margin = $margin_value
    if this_margin < pm_min_deg
      let pm_min_deg = this_margin
    end
  end
end
print pm_min_deg
.endc
.end
