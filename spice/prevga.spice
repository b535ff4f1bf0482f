* ------------------------------------------------------------------------------
* prevga.spice
* Complementary pre-VGA current amplifier, one half
* ------------------------------------------------------------------------------
* The input current enters a PMOS common-gate stage and develops v_x across R1
* at node x. A PMOS follower lifts x to s, and two resistor batteries drop s
* to the NMOS copy gate gn and the PMOS copy gate gp, bypassed by capacitors
* so that both gates follow x above a few MHz. Each battery current is set by
* a servo that holds a quarter-size replica copy, driven through a full-size
* replica of the follower and batteries, at its reference current with its
* drain at VR, so the copy currents follow IBIAS and not
* VDD - VTHn - VTHp. The gp battery also has a fixed source, because the drop
* changes sign across the corners (+0.27 V at ss_cold, -0.17 V at ff_hot).
*
* The level above ties vshnr to vshn and vshpr to vshp, which closes the two
* servo loops, and brings x out to the common-mode loop in the bias block.
*
* The battery currents and their noise flow into the copy gates, where the
* battery resistor and its bypass set the impedance at 10 MHz. The sinks are
* therefore long for a low gm, and the bypass capacitors are 20 um square.
*
* node levels, whole circuit at VCTRL 1.0 V, signal off
*                   ss_cold      ss_hot
*   in              0.84         0.79
*   vcg             0.29         0.30
*   x, vr           0.26         0.26
*   s               0.82         0.77
*   gn              0.73         0.68
*   gp              0.55         0.61
*   oa, ob          0.25, 0.24   0.25, 0.25
*   copy currents   37, 40 uA    37, 40 uA

.subckt prevga vdd vss in vr vg1 ib en oa ob xcm x vshn vshnr vshp vshpr

* ------------------------------------------------------------------------------
* bias from ib, 10 uA
xmib   ib   ib   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpoff ib   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nmos reference, 10 uA
xmnrf  nref ib   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnd   nref nref vss  vss  sg13_lv_nmos w=2u   l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmndof nref enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* common-gate input, 20 uA
xmcs   in   ib   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u  ng=2  as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmcg   x    vcg  in   in   sg13_lv_pmos w=9u   l=0.13u ng=2  as=3.06p ad=3.06p ps=18.7u pd=18.7u
xmxs   x    xcm  vss  vss  sg13_lv_nmos w=4u   l=1u          as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1    x    vr   vg1  vss  xres

* x clamp while R1 is off
* Until vg1 passes vr + VTH, R1 is open and the common-mode loop sees two
* integrators at x and xcm, which ring near 120 MHz. xmqc ties x to vr with
* about 7 kOhm until the sense device, a copy of the R1 devices, takes more
* than the 1.25 uA of xmqu. At the floor of k the sense overdrive is still
* 70 mV or more, so the clamp is off at every operating point.
xmqu   qc   ib   vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u        as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmqs   qc   vg1  vr   vss  sg13_lv_nmos w=2u   l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmqc   x    qc   vr   vss  sg13_lv_nmos w=0.3u l=0.3u        as=0.1p  ad=0.1p  ps=1.28u pd=1.28u

* gate of the input stage, 10 uA into 27 kOhm
xmvr   vcg  ib   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrcg   vcg  vcgs vss  rppd w=0.5u l=50u
xmvsw  vcgs en   vss  vss  sg13_lv_nmos w=2u   l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvoff vcg  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* follower, x to s, 40 uA less the battery currents
xmfs   s    ib   vdd  vdd  sg13_lv_pmos w=16u  l=0.5u  ng=4  as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmf    fd   x    s    s    sg13_lv_pmos w=8u   l=0.13u ng=2  as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmfsw  fd   en   vss  vss  sg13_lv_nmos w=4u   l=0.13u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsoff s    en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nmos gate battery, about 9 uA in 20 kOhm, sink at L 2 um for a low gm
xrn    s    gn   vss  rppd w=0.5u l=38u
xcn    s    gn   cap_cmim w=20u l=20u
xmsn   gn   vshn vss  vss  sg13_lv_nmos w=2u   l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u

* pmos gate battery, 15 uA up, servo sink down, sink at L 2 um
xrp    s    gp   vss  rppd w=0.5u l=38u
xcp    s    gp   cap_cmim w=20u l=20u
xmpu   gp   ib   vdd  vdd  sg13_lv_pmos w=6u   l=0.5u        as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmsp   gp   vshp vss  vss  sg13_lv_nmos w=4u   l=2u          as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ------------------------------------------------------------------------------
* copies to na (oa) and nb (ob), 40 uA each, fingers as wide as the replica's
xmpa   oa   gp   vdd  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4  as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmna   oa   gn   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=4  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpb   ob   gp   vdd  vdd  sg13_lv_pmos w=8u   l=0.13u ng=4  as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmnb   ob   gn   vss  vss  sg13_lv_nmos w=2u   l=0.13u ng=4  as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* replica follower and batteries at full size, driven from vr; the battery
* drop is a difference of currents, so any ratio error would be amplified
xmfsr  sr   ib   vdd  vdd  sg13_lv_pmos w=16u  l=0.5u  ng=4  as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmfr   fdr  vr   sr   sr   sg13_lv_pmos w=8u   l=0.13u ng=2  as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmfrsw fdr  en   vss  vss  sg13_lv_nmos w=4u   l=0.13u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsroff sr  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrnr   sr   gnr  vss  rppd w=0.5u l=38u
xmsnr  gnr  vshnr vss vss  sg13_lv_nmos w=2u   l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpr   sr   gpr  vss  rppd w=0.5u l=38u
xmpur  gpr  ib   vdd  vdd  sg13_lv_pmos w=6u   l=0.5u        as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmspr  gpr  vshpr vss vss  sg13_lv_nmos w=4u   l=2u          as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos replica copy against 10 uA from above
xmnr   rn   gnr  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrn   rn   ib   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrrn   rn   vr   vss  rppd w=0.5u l=38u

* pmos replica copy against 10 uA to below
xmpr   rp   gpr  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrp   rp   nref vss  vss  sg13_lv_nmos w=2u   l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrrp   rp   vr   vss  rppd w=0.5u l=38u

* ------------------------------------------------------------------------------
* servo amplifiers, 5 uA (N) and 12 uA (P)
* The mirror loads run at the current density of the sinks, so the servo
* outputs sit near the mirror diode voltage. They are short to keep the mirror
* pole above the loop crossover, and xccn and xccp scale with the sink gm.
* The P servo slews vshp up over 0.3 V at the slow corners after its kick,
* so it has 12 uA and a pair at gm/ID 7, which keeps the crossover and the
* noise of the 5 uA pair at gm/ID 17.
xmstn  stn  ib   vdd  vdd  sg13_lv_pmos w=2u   l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsan  san  vr   stn  stn  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsbn  vshn rn   stn  stn  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsln  san  san  vss  vss  sg13_lv_nmos w=0.5u l=1u          as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmson  vshn san  vss  vss  sg13_lv_nmos w=0.5u l=1u          as=0.17p ad=0.17p ps=1.68u pd=1.68u
xccn   vshn vss  cap_cmim w=9.85u l=9.85u
xckn   vshn enk  cap_cmim w=7.4u  l=7.4u
xmoffn vshn enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmstp  stp  ib   vdd  vdd  sg13_lv_pmos w=4.8u l=0.5u        as=1.63p ad=1.63p ps=10.3u pd=10.3u
xmsap  sap  vr   stp  stp  sg13_lv_pmos w=2u   l=1u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsbp  vshp rp   stp  stp  sg13_lv_pmos w=2u   l=1u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmslp  sap  sap  vss  vss  sg13_lv_nmos w=1.2u l=1u          as=0.41p ad=0.41p ps=3.08u pd=3.08u
xmsop  vshp sap  vss  vss  sg13_lv_nmos w=1.2u l=1u          as=0.41p ad=0.41p ps=3.08u pd=3.08u
xccp   vshp vss  cap_cmim w=15.4u l=15.4u
xckp   vshp enk  cap_cmim w=8u    l=8u
xmoffp vshp enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* local enable inverters
xmei_p enb  en   vdd  vdd  sg13_lv_pmos w=2u   l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmei_n enb  en   vss  vss  sg13_lv_nmos w=1u   l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmek_p enk  enb  vdd  vdd  sg13_lv_pmos w=4u   l=0.13u       as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmek_n enk  enb  vss  vss  sg13_lv_nmos w=2u   l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u

* enable kicks
* enb pulls the ib line most of the way down at the EN edge, which the 10 uA
* sink alone takes about 20 ns to do, so the follower, the input stage and the
* servo tails start at once. enk rises after enb has released the servo
* outputs, and the parts of xccn and xccp returned to it lift vshn and vshp
* to about 0.29 and 0.19 of VDD. That is just under their lowest levels
* (ff_hot), because any excess on vshp drives the P copies far past their
* current.
xckib  ib   enb  cap_cmim w=11.5u l=11.5u

* wire loads
cw_x   x    vss  5f
cw_s   s    vss  5f
cw_gn  gn   vss  3f
cw_gp  gp   vss  5f
cw_oa  oa   vss  5f
cw_ob  ob   vss  5f
.ends prevga
