* ------------------------------------------------------------------------------
* bias.spice
* Bias currents, VR buffer and x common-mode loop
* ------------------------------------------------------------------------------
* IBIAS enters through the PMOS switch xmsw and drops 0.22 V in xrcas ahead of
* a cascoded NMOS diode, so the drop sets the cascode gate ncas. Every current
* of the block, the five 10 uA sinks included, is a copy of it. While en is
* low each gate is held at its off rail, so only leakage flows.
*
* vref comes from the bandgap block at 0.280 V and moves by under 0.5% over
* supply and temperature. A two-stage amplifier compares it with vrs and
* drives a flipped follower, whose local loop gives the low output impedance.
* The level above ties vrs to vr.
*
* The common-mode loop compares the mean of xp and xn with vr on one PMOS pair
* and drives the x sinks of both pre-VGA halves through xcm.
*
* Capacitors from ena and enk lift nbias, pbias and xcm toward their levels at
* the EN edge. The bias currents alone take 15 to 20 ns to charge those lines,
* and the block testbench now settles in 9 to 37 ns against 42 to 54 ns for
* the landed block.
*
* node levels, bias testbench
*                   ss_cold      ss_hot
*   ibias           0.71         0.69
*   ncas            0.67         0.66
*   nbias           0.44         0.42
*   ndio, k*        0.22         0.26
*   ib_*            0.55         0.59
*   pbias           0.56         0.59
*   vref            0.281        0.280
*   vr              0.280        0.279
*   eout            0.40         0.36
*   vgate           0.67         0.59
*   fold            0.58         0.64
*   etail, ctail    0.81         0.76
*   cmir            0.45         0.45
*   xcm             0.47         0.45
*   xp, xn          0.280        0.280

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
* The cascode gate needs no bias branch of its own, so it is up as soon as
* IBIAS flows. The switch is a PMOS, because an NMOS there has no overdrive
* with its source at ncas at ss_cold.
xmsw    ncas   enb    ibias  vdd   sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
xrcas   ncas   nbias  vss    rppd w=0.5u l=21u
xmdc1   nbias  ncas   ndio   vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdc2   nbias  ncas   ndio   vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdio1  ndio   nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdio2  ndio   nbias  vss    vss   sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmdoff  nbias  enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmcoff  ncas   enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* enable kick of nbias, 0.15 pF
xcknb   nbias  ena    cap_cmim w=10u l=10u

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

* enable kick of pbias
* enk falls just after ena rises and pulls pbias most of the way down at the
* EN edge, which the 5 uA diode alone takes 15 ns to do.
xmkp    enk    ena    vdd    vdd   sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkn    enk    ena    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xckpb   pbias  enk    cap_cmim w=5.5u l=5.5u

* ------------------------------------------------------------------------------
* vr reference, 12 uA
xbg     vdd    vss    ena    enb    nbias  vref   bgg    bgg    bandgap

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
xcmil   vgate  ezero  cap_cmim w=10u l=10u
xrzero  ezero  eout   vss    rppd w=0.5u l=28u
xmgoff  vgate  enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* flipped follower, xmf1 15 uA, xmf2 45 uA
* xcfold splits the poles of the local loop, which crosses near 0.5 GHz. No
* decoupling cap is placed on vr, because 0.5 pF there cut that margin to 28 deg.
xmfb    fold   pbias  vdd    vdd   sg13_lv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xmf1    fold   vgate  vr     vss   sg13_lv_nmos w=16u l=0.3u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmf2    vr     fold   vdd    vdd   sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u
xmfoff  fold   ena    vdd    vdd   sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcfold  fold   vr     cap_cmim w=7u l=7u

* vr sinks, 60 uA, which leaves 40 uA to absorb current into vr
* L 1u against the diode's 2u, for a quarter of the gate area on nbias
xmfs1   vr     nbias  vss    vss   sg13_lv_nmos w=2.6u l=1u as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmfs2   vr     nbias  vss    vss   sg13_lv_nmos w=2.6u l=1u as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmfs3   vr     nbias  vss    vss   sg13_lv_nmos w=2.6u l=1u as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmfs4   vr     nbias  vss    vss   sg13_lv_nmos w=2.6u l=1u as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmfs5   vr     nbias  vss    vss   sg13_lv_nmos w=2.6u l=1u as=0.884p ad=0.884p ps=5.88u pd=5.88u
xmfs6   vr     nbias  vss    vss   sg13_lv_nmos w=2.6u l=1u as=0.884p ad=0.884p ps=5.88u pd=5.88u

* vr off and wire
xmvoff  vr     enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_vr   vr     vss    30f

* wake sink on vr, about 120 uA at the EN edge, gone within 35 to 70 ns
* Until the pre-VGA batteries have settled, the copies can push up to 100 uA
* into vr (ff_hot), which the 60 uA of sinks cannot take. xcwk lifts wk with
* ena and xrwk discharges it (tau 50 ns), so xmws sinks a current that the
* follower's PMOS supplies and that fades without a step. xmwr clears wk while
* EN is low, so a short disable gives the full sink again.
xcwk    wk     ena    cap_cmim w=14u l=14u
xrwk    wk     vss    vss    rppd w=0.5u l=315u
xmwr    wk     enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmws    vr     wk     vss    vss   sg13_lv_nmos w=3.5u l=1u as=1.19p ad=1.19p ps=7.68u pd=7.68u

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
* crossover cap, 0.15 pF, a part returned to ena
* The part on ena lifts xcm toward its level at the EN edge, so the x sinks
* take the pre-VGA input current from the start.
xccm    xcm    vss    cap_cmim w=8.7u l=8.7u
xckx    xcm    ena    cap_cmim w=5u l=5u
xmxoff  xcm    enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
cw_xcm  xcm    vss    10f
.ends bias
