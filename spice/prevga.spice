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
* changes sign across the corners (+0.29 V at ss_cold, -0.21 V at ff_hot).
*
* Both replica references are copies of one current, the VGS of xmts over
* xmtr, a triode replica of R2 with its gate near vdd, so they follow VTH
* and 1/R2. At a fixed reference the copies' gm R2 rose with temperature
* and fell with VDD and at ff, while the attenuator's share of the gain rose
* with temperature and at ff. The reference runs about 50 % high at ff_cold
* and 40 % low at ss_hot, which holds the gain at VCTRL 0.5 V against both.
*
* The level above ties vshnr to vshn, vshpr to vshp and vtgr to vtg, which
* closes the three loops, and brings x out to the common-mode loop in the
* bias block.
*
* The battery currents and their noise flow into the copy gates, where the
* battery resistor and its bypass set the impedance at 10 MHz. The sinks are
* therefore long for a low gm, and the bypass capacitors are 20 um square.
*
* node levels, whole circuit at VCTRL 1.0 V, signal off
*                   ss_cold      ss_hot
*   in              0.84         0.78
*   vcg             0.29         0.29
*   x, vr           0.28         0.28
*   s               0.83         0.78
*   gn              0.74         0.64
*   gp              0.55         0.65
*   oa, ob          0.26, 0.26   0.27, 0.26
*   vts             0.38         0.29
*   vtg             0.79         0.58
*   pref            0.58         0.67
*   nref            0.47         0.38
*   tg              0.92         0.92
*   copy currents   41, 46 uA    23, 25 uA

.subckt prevga vdd vss in vr vg1 ib en oa ob xcm x vshn vshnr vshp vshpr vtg vtgr

* ------------------------------------------------------------------------------
* bias from ib, 10 uA
xmib   ib   ib   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u        as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpoff ib   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* copy reference, 2.5 uA a branch
* xmtf drives vts until xmtr, as long as 60 xres devices in series, carries
* the VGS of xmts, and xmtc returns the same current to xmts, so the loop
* biases itself. tg sits 0.21 V below vdd, which lowers the replica's
* overdrive toward that of R2 and, with the self-bias, raises the current's
* rise over the supply from 13 to 20 %. tg is left high while en is low,
* because its edge kicked vts up and stalled the loop for 60 ns in a cell
* deck. xmtb only starts the loop, and xctk returns the loop's pole to en,
* which lifts vtg at the EN edge.
xmtb   vtg  ib   vdd  vdd  sg13_lv_pmos w=0.15u l=1u         as=0.051p ad=0.051p ps=0.98u pd=0.98u
xmtc   vtg  pref vdd  vdd  sg13_lv_pmos w=2.4u l=1u          as=0.82p ad=0.82p ps=5.48u pd=5.48u
xmts   vtg  vts  vss  vss  sg13_lv_nmos w=2.64u l=2u         as=0.9p ad=0.9p ps=5.96u pd=5.96u
xmtf   pref vtgr vts  vss  sg13_lv_nmos w=7.2u l=0.3u  ng=2  as=2.45p ad=2.45p ps=15.1u pd=15.1u
xmtp   pref pref vdd  vdd  sg13_lv_pmos w=2.4u l=1u          as=0.82p ad=0.82p ps=5.48u pd=5.48u
xmtr   vts  tg   vss  vss  sg13_lv_nmos w=0.5u l=15u         as=0.17p ad=0.17p ps=1.68u pd=1.68u
xctk   vtg  en   cap_cmim w=5.5u l=5.5u
xmtgof vtg  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtsof vts  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtpof pref en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* gate of the replica, 3.9 uA from ib in 55 kOhm
xrtg   vdd  tg   vss  rppd w=0.5u l=105u
xmtg   tg   tgd  vss  vss  sg13_lv_nmos w=1u   l=2u          as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmtgb  tgd  ib   vdd  vdd  sg13_lv_pmos w=0.6u l=0.5u        as=0.2p ad=0.2p ps=1.88u pd=1.88u
xmtgd  tgd  tgd  vss  vss  sg13_lv_nmos w=0.5u l=2u          as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmtdof tgd  enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nmos reference, 2.5 uA, a copy of xmtp
* xmrp does not copy xmts itself, because xmts runs in weak inversion with
* its drain at 0.40 to 0.79 V over the corners, and the copy error followed
* it. xmnd is one 1 um finger of xmrp, because a 0.55 um diode moved their
* ratio by 15 % between ss_cold and ff_hot.
xmnrf  nref pref vdd  vdd  sg13_lv_pmos w=2.4u l=1u          as=0.82p ad=0.82p ps=5.48u pd=5.48u
xmnd   nref nref vss  vss  sg13_lv_nmos w=1u   l=2u          as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmndof nref enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* common-gate input, 20 uA
xmcs   in   ib   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u  ng=2  as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmcg   x    vcg  in   in   sg13_lv_pmos w=9u   l=0.13u ng=2  as=3.06p ad=3.06p ps=18.7u pd=18.7u
* xmxs is short to keep the load on x small, which sets pre_pole
xmxs   x    xcm  vss  vss  sg13_lv_nmos w=2u   l=0.5u        as=0.68p ad=0.68p ps=4.68u pd=4.68u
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

* nmos replica copy against 10.7 uA from above, 4.45 times xmtp
xmnr   rn   gnr  vss  vss  sg13_lv_nmos w=0.5u l=0.13u       as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmrn   rn   pref vdd  vdd  sg13_lv_pmos w=10.7u l=1u   ng=2  as=3.64p ad=3.64p ps=22.1u pd=22.1u
xrrn   rn   vr   vss  rppd w=0.5u l=38u

* pmos replica copy against 10 uA to below, four fingers of xmnd
xmpr   rp   gpr  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u       as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmrp   rp   nref vss  vss  sg13_lv_nmos w=4u   l=2u    ng=4  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrrp   rp   vr   vss  rppd w=0.5u l=38u

* ------------------------------------------------------------------------------
* servo amplifiers, 5 uA (N) and 12 uA (P)
* The mirror loads run at the current density of the sinks, so the servo
* outputs sit near the mirror diode voltage. They are short to keep the mirror
* pole above the loop crossover, and xccn and xccp scale with the sink gm.
* The P servo must lift vshp by 0.3 V after its kick at the slow corners, at
* a rate of gm times the 0.16 V error of a starved replica over the
* capacitance on vshp. It has 12 uA and a pair at gm/ID 7, with the gm and
* noise of the former 5 uA pair. The wiring of rp and gpr in the drawn cell
* took its margin at ss_cold to 43.7 deg, so xccp and its kick part are 1.29
* times the schematic's 15.4 and 8 um squares, which gives 49.9 deg and keeps
* the kicked level.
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
xccp   vshp vss  cap_cmim w=17.5u l=17.5u
xckp   vshp enk  cap_cmim w=9.1u  l=9.1u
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
* xckib also holds ib still above 10 MHz. s reaches ib through the gate-drain
* capacitance of xmfs and moves the current of xmcs into the input, which took
* about 0.4 dB off the response at 50 MHz and ss_hot. A larger xckib kicks ib
* past its level and slows the N servo at the EN edge (100 ns at ss_hot for
* this one, 125 ns for 30 um).
xckib  ib   enb  cap_cmim w=24u   l=24u

.ends prevga
