* ------------------------------------------------------------------------------
* bias.spice
* Bias currents, VR buffer and x common-mode loop
* ------------------------------------------------------------------------------
* IBIAS enters a cascoded NMOS diode through the switch xmsw, and every current
* of the block, the five 10 uA sinks included, is a copy of it. While en is low
* each gate is held at its off rail, so only leakage flows.
*
* VR is 7/30 of VDD from an rppd divider, so it follows VDD alone (0.266 to
* 0.294 V over 1.14 to 1.26 V) and not the resistor corner. A two-stage
* amplifier compares the divider with vrs and drives a flipped follower, whose
* local loop gives the low output impedance. The level above ties vrs to vr.
*
* The common-mode loop compares the mean of xp and xn with vr on one PMOS pair
* and drives the x sinks of both pre-VGA halves through xcm.
*
* node levels       ss_cold      ss_hot
*   ibias           0.47         0.44
*   nbias           0.44         0.42
*   ncas            0.82         0.71
*   ndio, k*        0.35         0.30
*   ib_*            0.55         0.58
*   pbias           0.56         0.59
*   vref, vr        0.265        0.264
*   eout            0.40         0.36
*   vgate           0.66         0.59
*   fold            0.55         0.61
*   etail, ctail    0.79         0.75
*   cmir            0.45         0.45
*   xcm             0.47         0.45
*   xp, xn          0.265        0.264

.subckt bias vdd vss ibias en ena vr vrs ib_pp ib_pn ib_op ib_on ib_map xp xn xcm

* ------------------------------------------------------------------------------
* enable buffer, 200 fF on ena
xmi1p   enb    en     vdd    vdd   sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi1n   enb    en     vss    vss   sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi2p   ena    enb    vdd    vdd   sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmi2n   ena    enb    vss    vss   sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cw_ena  ena    vss    50f

* ------------------------------------------------------------------------------
* ibias diode, 20 uA, L 2u mains for matching
xmsw    ibias  ena    nbias  vss   sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdc1   nbias  ncas   ndio   vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdc2   nbias  ncas   ndio   vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdio1  ndio   nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdio2  ndio   nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdoff  nbias  enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cascode gate, 2.5 uA, main at quarter density for VDS room
xmcb    ncas   pbias  vdd    vdd   sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcbc   ncas   ncas   ncasl  vss   sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmcbm   ncasl  ncasl  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcboff ncas   enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* sinks, 10 uA each, cascodes at gm/ID 17
* The cascodes hold the mains at the diode's VDS. Without them the sinks ran 6%
* high at tt, because their VDS of VDD - 0.6 V is far above the diode's.
xmkppc  ib_pp  ncas   kpp    vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkpp   kpp    nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkpnc  ib_pn  ncas   kpn    vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkpn   kpn    nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkopc  ib_op  ncas   kop    vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkop   kop    nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkonc  ib_on  ncas   kon    vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkon   kon    nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkmapc ib_map ncas   kmap   vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmkmap  kmap   nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* pmos bias line, 5 uA diode, 4u copies carry 10 uA
xmpref  pbias  nbias  vss    vss   sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpdio  pbias  pbias  vdd    vdd   sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpoff  pbias  ena    vdd    vdd   sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* vr divider, 7/30 of vdd, 2.5 uA, equal units for ratio
xmdsw   dtop   enb    vdd    vdd   sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrt1    dtop   div1   vss   rppd w=0.5u l=30u
xrt2    div1   div2   vss   rppd w=0.5u l=30u
xrt3    div2   div3   vss   rppd w=0.5u l=30u
xrt4    div3   div4   vss   rppd w=0.5u l=30u
xrt5    div4   div5   vss   rppd w=0.5u l=30u
xrt6    div5   div6   vss   rppd w=0.5u l=30u
xrt7    div6   div7   vss   rppd w=0.5u l=30u
xrt8    div7   div8   vss   rppd w=0.5u l=30u
xrt9    div8   div9   vss   rppd w=0.5u l=30u
xrt10   div9   div10  vss   rppd w=0.5u l=30u
xrt11   div10  div11  vss   rppd w=0.5u l=30u
xrt12   div11  div12  vss   rppd w=0.5u l=30u
xrt13   div12  div13  vss   rppd w=0.5u l=30u
xrt14   div13  div14  vss   rppd w=0.5u l=30u
xrt15   div14  div15  vss   rppd w=0.5u l=30u
xrt16   div15  div16  vss   rppd w=0.5u l=30u
xrt17   div16  div17  vss   rppd w=0.5u l=30u
xrt18   div17  div18  vss   rppd w=0.5u l=30u
xrt19   div18  div19  vss   rppd w=0.5u l=30u
xrt20   div19  div20  vss   rppd w=0.5u l=30u
xrt21   div20  div21  vss   rppd w=0.5u l=30u
xrt22   div21  div22  vss   rppd w=0.5u l=30u
xrt23   div22  vref   vss   rppd w=0.5u l=30u
xrb1    vref   dib1   vss   rppd w=0.5u l=30u
xrb2    dib1   dib2   vss   rppd w=0.5u l=30u
xrb3    dib2   dib3   vss   rppd w=0.5u l=30u
xrb4    dib3   dib4   vss   rppd w=0.5u l=30u
xrb5    dib4   dib5   vss   rppd w=0.5u l=30u
xrb6    dib5   dib6   vss   rppd w=0.5u l=30u
xrb7    dib6   vss    vss   rppd w=0.5u l=30u

* error amplifier, 10 uA, pair at gm/ID 13
xmet    etail  pbias  vdd    vdd   sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmeref  eout   vref   etail  etail sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmefb   emir   vrs    etail  etail sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmeld1  emir   emir   vss    vss   sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmeld2  eout   emir   vss    vss   sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmeoff  eout   enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* second stage, 10 uA, Miller cap with rppd zero
xmes    vgate  eout   vss    vss   sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmel    vgate  pbias  vdd    vdd   sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmil   vgate  ezero  cap_cmim w=12u l=12u
xrzero  ezero  eout   vss    rppd w=0.5u l=28u
xmgoff  vgate  enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* flipped follower, xmf1 20 uA at gm/ID 20, xmf2 60 uA at gm/ID 15
* xcfold splits the poles of the local loop, which crosses near 0.8 GHz. No
* decoupling cap is placed on vr, because 0.5 pF there cut that margin to 28 deg.
xmfb    fold   pbias  vdd    vdd   sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xmf1    fold   vgate  vr     vss   sg13_lv_nmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmf2    vr     fold   vdd    vdd   sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmfoff  fold   ena    vdd    vdd   sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcfold  fold   vr     cap_cmim w=7u l=7u

* vr sinks, 80 uA, which leaves 60 uA to absorb current into vr
xmfs1   vr     nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfs2   vr     nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfs3   vr     nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfs4   vr     nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfs5   vr     nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfs6   vr     nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfs7   vr     nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfs8   vr     nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* vr off and wire
xmvoff  vr     enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_vr   vr     vss    30f

* ------------------------------------------------------------------------------
* x common-mode loop, 10 uA, pair gates add 7 fF to each x
xmct    ctail  pbias  vdd    vdd   sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmcp    cmir   xp     ctail  ctail sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcn    cmir   xn     ctail  ctail sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcr1   xcm    vr     ctail  ctail sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcr2   xcm    vr     ctail  ctail sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* load at the xcm level for low offset, L 4u for matching
xmcl1   cmir   cmir   vss    vss   sg13_lv_nmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmcl2   xcm    cmir   vss    vss   sg13_lv_nmos w=2.6u l=4u as=0.884p ad=0.884p ps=5.88u pd=5.88u
* crossover cap, 0.15 pF
xccm    xcm    vss    cap_cmim w=10u l=10u
xmxoff  xcm    enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_xcm  xcm    vss    10f
.ends bias
