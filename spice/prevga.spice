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
* drain at VR. The gp battery also has a fixed source, because the drop
* changes sign across the corners (+0.25 V at ss_cold, -0.19 V at ff_hot).
*
* Both reference currents are two units of a constant-gm loop whose resistor
* is a chain of xres cells on vg2 ending at vr, biased as R2 is. The loop
* holds gm of its unit device times R2 fixed, so G0 = gm_pre R2 no longer
* follows VDD, and follows temperature and process only as far as the short
* copies differ from the long loop devices.
*
* The level above ties vshnr to vshn, vshpr to vshp and vgmr to vgm, which
* closes the three loops, and brings x out to the common-mode loop in the
* bias block.
*
* The battery currents and their noise flow into the copy gates, where the
* battery resistor and its bypass set the impedance at 10 MHz. The sinks are
* therefore long for a low gm, and the bypass capacitors are 20 um square.

.subckt prevga vdd vss in vr vg1 vg2 ib en oa ob xcm x vshn vshnr vshp vshpr vgm vgmr

* ------------------------------------------------------------------------------
* bias from ib, 10 uA
xmib   ib   ib   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpoff ib   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* common-gate input, 20 uA
xmcs   in   ib   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u  ng=2  as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmcg   x    vcg  in   in   sg13_lv_pmos w=9u   l=0.13u ng=2  as=3.06p ad=3.06p ps=18.7u pd=18.7u
xmxs   x    xcm  vss  vss  sg13_lv_nmos w=4u   l=1u          as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1    x    vr   vg1  vss  xres

* gate of the input stage on vr through 27 kOhm, no dc current
* The resistor keeps the gate off the low impedance of vr above a few hundred
* MHz, as the bias branch it replaces did, so the pole of x does not move.
xrcg   vcg  vr   vss  rppd w=0.5u l=50u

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
* copies to na (oa) and nb (ob), fingers as wide as the replica's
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
xmsroff sr   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrnr   sr   gnr  vss  rppd w=0.5u l=38u
xmsnr  gnr  vshnr vss  vss  sg13_lv_nmos w=2u   l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrpr   sr   gpr  vss  rppd w=0.5u l=38u
xmpur  gpr  ib   vdd  vdd  sg13_lv_pmos w=6u   l=0.5u        as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmspr  gpr  vshpr vss  vss  sg13_lv_nmos w=4u   l=2u          as=1.36p ad=1.36p ps=8.68u pd=8.68u

* nmos replica copy against 2.1 loop units from above
xmnr   rn   gnr  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrn   rnc  vgmr vdd  vdd  sg13_lv_pmos w=2.1u l=1u    ng=2  as=0.714p ad=0.714p ps=4.88u pd=4.88u
xmrnc  rn   vcc  rnc  vdd  sg13_lv_pmos w=8u   l=0.5u  ng=2  as=2.72p ad=2.72p ps=16.7u pd=16.7u
xrrn   rn   vr   vss  rppd w=0.5u l=38u

* pmos replica copy against 2.1 loop units to below
xmpr   rp   gpr  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrp   rp   nref vss  vss  sg13_lv_nmos w=4.2u l=2u    ng=2  as=1.43p ad=1.43p ps=9.08u pd=9.08u
xrrp   rp   vr   vss  rppd w=0.5u l=38u

* ------------------------------------------------------------------------------
* constant-gm loop, one unit about 5 uA
* xml1 and xml2 are long devices for matching, and xml2 is four times as wide.
* The chain of 14 xres cells on vg2 from p down to vr carries the xml2
* current, so gm of xml1 times the cell resistance is fixed by the ratio.
xml4   d1   vgmr vdd  vdd  sg13_lv_pmos w=1u   l=1u          as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml3   d2   vgmr vdd  vdd  sg13_lv_pmos w=1u   l=1u          as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml1   d1   d1   vr   vss  sg13_lv_nmos w=1u   l=1u          as=0.34p ad=0.34p ps=2.68u pd=2.68u
xml2   d2   d1   p    vss  sg13_lv_nmos w=4u   l=1u    ng=4  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrc1   p    c1   vg2  vss  xres
xrc2   c1   c2   vg2  vss  xres
xrc3   c2   c3   vg2  vss  xres
xrc4   c3   c4   vg2  vss  xres
xrc5   c4   c5   vg2  vss  xres
xrc6   c5   c6   vg2  vss  xres
xrc7   c6   c7   vg2  vss  xres
xrc8   c7   c8   vg2  vss  xres
xrc9   c8   c9   vg2  vss  xres
xrc10  c9   c10  vg2  vss  xres
xrc11  c10  c11  vg2  vss  xres
xrc12  c11  c12  vg2  vss  xres
xrc13  c12  c13  vg2  vss  xres
xrc14  c13  vr   vg2  vss  xres

* both unit currents taken back out of vr
xmq1   vr   nref vss  vss  sg13_lv_nmos w=2u   l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq2   vr   nref vss  vss  sg13_lv_nmos w=2u   l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u

* nmos line, one unit
* Each cascode holds its mirror at the voltage of the loop branch it copies,
* the pmos ones from vr through vcc and the nmos one from d1. xrcc keeps the
* cascode gates off vr, whose buffer loses margin with every fF there.
xrcc   vcc  vr   vss  rppd w=0.5u l=50u
xmnrf  nrc  vgmr vdd  vdd  sg13_lv_pmos w=1u   l=1u          as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnrfc nref vcc  nrc  vdd  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmndc  nref d1   nd   vss  sg13_lv_nmos w=1u   l=1u          as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnd   nd   nref vss  vss  sg13_lv_nmos w=2u   l=2u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmndof nref enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* loop amplifier, d2 against d1, half a unit
* xrs between d2 and d1 makes the amplifier read the current difference, so
* d2 is no longer a high impedance and vgm is the only pole below 20 MHz.
xrs    d2   d1   vss  rppd w=0.5u l=120u
xmat   at   nref vss  vss  sg13_lv_nmos w=1u   l=2u          as=0.34p ad=0.34p ps=2.68u pd=2.68u
xma1   ad   d2   at   vss  sg13_lv_nmos w=2u   l=1u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma2   vgm  d1   at   vss  sg13_lv_nmos w=2u   l=1u          as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmal1  ad   ad   vdd  vdd  sg13_lv_pmos w=0.25u l=1u          as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmal2  vgm  ad   vdd  vdd  sg13_lv_pmos w=0.25u l=1u          as=0.085p ad=0.085p ps=1.18u pd=1.18u
xmgoff vgm  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* start-up
* st is held at vdd while en is low, so the loop gate is pulled down at once
* on en, and st falls and latches low as soon as d1 rises above vr. Without
* the latch, each dip of vr during its own start re-armed the pull-down.
xmstpr st   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmst2  st   d1   vr   vss  sg13_lv_nmos w=2u   l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmst3  vgmr st   sk   vss  sg13_lv_nmos w=0.5u l=1u          as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmst4  sk   en   vr   vss  sg13_lv_nmos w=1u   l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsti1 stb  st   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsti2 stb  st   vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsth1 st   stb  sth  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsth2 sth  en   vr   vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* servo amplifiers, 5 uA each
* The mirror loads run at the current density of the sinks, so the servo
* outputs sit near the mirror diode voltage. They are short to keep the mirror
* pole above the loop crossover, and xccn and xccp scale with the sink gm.
xmstn  stn  ib   vdd  vdd  sg13_lv_pmos w=2u   l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsan  san  vr   stn  stn  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsbn  vshn rn   stn  stn  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsln  san  san  vss  vss  sg13_lv_nmos w=0.5u l=1u          as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmson  vshn san  vss  vss  sg13_lv_nmos w=0.5u l=1u          as=0.17p ad=0.17p ps=1.68u pd=1.68u
xccn   vshn vss  cap_cmim w=12.3u l=12.3u
xmoffn vshn enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

xmstp  stp  ib   vdd  vdd  sg13_lv_pmos w=2u   l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsap  sap  vr   stp  stp  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsbp  vshp rp   stp  stp  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmslp  sap  sap  vss  vss  sg13_lv_nmos w=0.5u l=1u          as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsop  vshp sap  vss  vss  sg13_lv_nmos w=0.5u l=1u          as=0.17p ad=0.17p ps=1.68u pd=1.68u
xccp   vshp vss  cap_cmim w=24.5u l=24.5u
xmoffp vshp enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* local enable inverter
xmei_p enb  en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u       as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmei_n enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
cw_x   x    vss  5f
cw_s   s    vss  5f
cw_gn  gn   vss  3f
cw_gp  gp   vss  5f
cw_oa  oa   vss  5f
cw_ob  ob   vss  5f
.ends prevga
