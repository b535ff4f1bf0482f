* ------------------------------------------------------------------------------
* mapper.spice
* Replica control mapper, VCTRL to VG1
* ------------------------------------------------------------------------------
* A triode replica of R2 (gate vg2) carries I0 from a2 and a replica of R1
* (gate vg1r) carries k I0 from a1, both down to m. Each replica is a chain of
* three xres cells, so the drop and the servo's error signal are three times
* those of one cell at the same I0. The servo drives vg1 until a1 equals a2, so
* R2/R1 = k. A centring loop holds the mean of a2 and m at vr, so each chain is
* centred on VR and its chord resistance matches the small-signal R of the
* cells in the amplifier. Every current that sets k is a PMOS copy from the
* same 1 um finger.
*
* I0 = 5 VR/R0 and k I0 = VR/R0 + 4 Ips with Ips = VR/Rsk + (VR - VCTRL)/Rv,
* all three rppd, so k = 0.85 - 0.65 (VCTRL/1.0 V)(0.28 V/VR). Rppd spread
* cancels. The slope scales with 1/VR and k at VCTRL 0 does not depend on VR.
* Ips comes from one PMOS and cannot go negative, so k stops at the floor
* VR/R0 = 0.20 I0 once Ips reaches zero (VCTRL 1.0 V at VR 0.28 V). Above it
* xmps is off and q3 rises, so any leftover slope lowers k.
*
* The servo tail and half of each servo sink copy k I0 (one finger of pg at
* half width, four fingers of pv), so the servo gm follows k while the replica
* gain follows 1/k. At the floor the pg finger alone sets the tail, and with
* it the rate at which vg1 slews through xcs, about 8 mV/ns. A doubled finger
* left the servo 31 deg at ss_hot, so the tail is raised only while pv is held.
*
* Three start-up aids keep the wake-up short. a3f2 is held at vss until vbn is
* up, and pv at vdd and q3 on vr until vr has settled, so the VCTRL loop starts
* with Ips at zero and q3 at its final level. While pv is held, 3 uA more in
* the servo tail lets vg1 slew to its level at the floor of k. A sense copy of xmo trips once xmo
* carries about three times its operating current and lifts so1 through a
* source follower, so the servo cannot wind up while the R1 chain is off.
*
* node levels       ss_cold          ss_hot
*   u, q3, vr       0.280            0.280
*   a1, a2          0.306            0.317
*   m               0.254            0.241
*   pg              0.61             0.65
*   pv              0.62 to 0.80     0.67 to 0.89
*   nm              0.49 to 0.46     0.48 to 0.43
*   so1             0.61 to 0.63     0.66 to 0.69
*   akn             0.35 to 0.26     0.31 to 0.19
*   vg1             1.076 to 0.800   1.065 to 0.741
*   vg2             1.14             1.14
*   vbn, vcn, vcp   0.44 0.51 0.19   0.41 0.53 0.15
*   ib              0.55             0.58
*   scl             0.07 to 0.04     0.08 to 0.05
*   rdy, rdyq       0.04 0.00        0.05 0.00
*   (ranges are VCTRL 0 to 1.0 V, VR 0.28 V)

* Each inner loop leaves the block as a pair of pins that the top level ties
* together, so a stability bench can open it: the servo at vg1 and vg1r, the
* VCTRL loop at pv and pvs (gate of xmps), the unit loop at pg and pgu (gate
* of xmu) and the centring loop at nm and nmg (gate of xmm and xcm).

.subckt mapper vdd vss vctrl vr ib en vg1 vg1r vg2 pv pvs pg pgu nm nmg

* ------------------------------------------------------------------------------
* enable and vg2
xmei_p enb  en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmei_n enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmg2_p vg2  enb  vdd  vdd  sg13_lv_pmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmg2_n vg2  enb  vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* bias from ib
xmib   ib   ib   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoff  ib   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* The three bias branches run at 4 uA so that vbn, vcn and vcp settle within
* 25 ns of en. At 2 uA they took 60 to 120 ns, most of the wake-up budget.

* sink gate vbn, 4 uA, moderate inversion for matching
xmbn_p vbn  ib   vdd  vdd  sg13_lv_pmos w=1.6u l=0.5u as=0.54p ad=0.54p ps=3.88u pd=3.88u
xmbn   vbn  vbn  vss  vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmbnoff vbn enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS cascode gate vcn, 4 uA, long device for sink VDS near 0.2 V
xmcn_p vcn  ib   vdd  vdd  sg13_lv_pmos w=1.6u l=0.5u as=0.54p ad=0.54p ps=3.88u pd=3.88u
xmcn   vcn  vcn  vss  vss  sg13_lv_nmos w=2u   l=6u   as=0.68p ad=0.68p ps=4.68u pd=4.68u

* PMOS cascode gate vcp, 4 uA, long device for load VSD near 0.3 V
xmcp_n vcp  vbn  vss  vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcp   vcp  vcp  vdd  vdd  sg13_lv_pmos w=1u   l=4u   as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* unit current VR/R0, 3 uA, I0 is five times this
* R0 is 1 percent longer than the law's nominal ratio, which centres k at
* VCTRL 0 against the copy and servo errors of the chained replica.
xmu    u    pgu  vdd  vdd  sg13_lv_pmos w=2u   l=0.5u ng=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xr0    u    vss  vss  rppd w=0.5u l=185.3u
xmpgoff pg  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* folded cascode holding u at vr, pair gm/ID 27 at 1 uA
* The sinks carry 3 uA against the 2 uA tail. With equal currents the folded
* node floated up whenever the pair steered fully at start-up and kicked the
* output through the compensation capacitor.
xa1t   a1t  ib   vdd  vdd  sg13_lv_pmos w=0.8u l=0.5u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xa1p1  a1f1 u    a1t  a1t  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1p2  a1f2 vr   a1t  a1t  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1s1  a1f1 vbn  vss  vss  sg13_lv_nmos w=1.5u l=2u   as=0.51p ad=0.51p ps=3.68u pd=3.68u
xa1s2  a1f2 vbn  vss  vss  sg13_lv_nmos w=1.5u l=2u   as=0.51p ad=0.51p ps=3.68u pd=3.68u
xa1c1  a1h1 vcn  a1f1 vss  sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1c2  pg   vcn  a1f2 vss  sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa1l1  a1g1 a1h1 vdd  vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1l2  a1g2 a1h1 vdd  vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1k1  a1h1 vcp  a1g1 vdd  sg13_lv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa1k2  pg   vcp  a1g2 vdd  sg13_lv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xc1    u    a1f2 cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* control input, VCTRL through Rv into q3 held at vr
* Rv is about 0.41 MOhm on chip and the slope assumes the 10 kOhm VCTRL source
* of the testbenches. A source of Rs moves the slope by (Rs - 10k)/0.42 MOhm of
* itself.
* The switch opens when en is low, so the pin then draws only leakage. Rv is
* 1% below the law's nominal, because xmps leaves strong inversion near the
* floor and left k 0.010 high at VCTRL 1.0 V at ff_hot with VR from the
* bandgap.
xrv1   vctrl rv1  vss rppd w=0.5u l=197.1u
xrv2   rv1   rv2  vss rppd w=0.5u l=197.1u
xrv3   rv2   rv3  vss rppd w=0.5u l=197.1u
xrv4   rv3   t    vss rppd w=0.5u l=197.1u
xmsw   t    en   q3   vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrsk   q3   vss  vss  rppd w=0.5u l=316.95u

* Ips, 2.44 uA at VCTRL 0 down to zero at the floor, copied four times into a1
* Two fingers at twice the current of one put the pole at pv, which carries
* 18 fingers of gate, well above the VCTRL loop's crossover. With one finger
* the loop had 36.9 to 38.9 deg at ff_cold.
xmps   q3   pvs  vdd  vdd  sg13_lv_pmos w=2u   l=0.5u ng=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmpvoff pv  rdydb vdd vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* folded cascode holding q3 at vr, pair gm/ID 27 at 1 uA, 3 uA sinks
xa3t   a3t  ib   vdd  vdd  sg13_lv_pmos w=0.8u l=0.5u as=0.27p ad=0.27p ps=2.28u pd=2.28u
xa3p1  a3f1 q3   a3t  a3t  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa3p2  a3f2 vr   a3t  a3t  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa3s1  a3f1 vbn  vss  vss  sg13_lv_nmos w=1.5u l=2u   as=0.51p ad=0.51p ps=3.68u pd=3.68u
xa3s2  a3f2 vbn  vss  vss  sg13_lv_nmos w=1.5u l=2u   as=0.51p ad=0.51p ps=3.68u pd=3.68u
xa3c1  a3h1 vcn  a3f1 vss  sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3c2  pv   vcn  a3f2 vss  sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa3l1  a3g1 a3h1 vdd  vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa3l2  a3g2 a3h1 vdd  vdd  sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa3k1  a3h1 vcp  a3g1 vdd  sg13_lv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xa3k2  pv   vcp  a3g2 vdd  sg13_lv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The compensation caps of u, q3 and vg1 return to the folded node, not to the
* amplifier output. A plain Miller cap with the small current of xmps near the
* top of the law puts its right-half-plane zero inside the loop and the loop
* rings.
xc3    q3   a3f2 cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* start-up hold of the VCTRL loop
* rdy is precharged while en is low and falls once the 2 uA copy of vbn beats
* the 0.6 uA pull-up, 30 to 40 ns after en. Until then a3f2 is held at vss,
* because the tail current reaches a3f2 before its sinks are up and q3 would
* follow it through xc3.
xrdpu  rdy  ib   vdd  vdd  sg13_lv_pmos w=0.5u l=1u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdpre rdy  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdn   rdy  vbn  vss  vss  sg13_lv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrdip  rdyb rdy  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdin  rdyb rdy  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdfp  rdyf rdyb vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdfn  rdyf rdyb vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* gate from an inverter, so it sits at vss and not at the 40 mV left on rdy
xmhold a3f2 rdyf vss  vss  sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* q3 preset
* pv stays at vdd and q3 on vr until rdyd has ramped down after rdy (47 ns
* after en at ss_hot), by which time vr has recovered from its start-up dip. Released from the
* divider of Rv and Rsk instead, q3 came out 0.1 V above vr at ff_cold and took
* 60 ns to relax. rdyq opens the switch one gate after pv is released, so q3
* is never left free while pv is still held.
xrddp  rdyd rdyb vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrddn  rdyd rdyb rdys vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* ramp current, 2 uA from vbn
xrdds  rdys vbn  vss  vss  sg13_lv_nmos w=0.5u l=1u   as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcrdd  rdyd vss  cap_cmim w=3.5u l=3.5u
xrdbp  rdydb rdyd vdd vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdbn  rdydb rdyd vss vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdqp  rdyq rdydb vdd vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrdqn  rdyq rdydb vss vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The en device keeps vr free of Rsk while the mapper is off.
xmq3h1 q3   en   q3h  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmq3h2 q3h  rdyq vr   vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ------------------------------------------------------------------------------
* replica, 1 um fingers so that the copies ratio exactly
xmi0   a2   pg   vdd  vdd  sg13_lv_pmos w=10u  l=0.5u ng=10 as=3.4p  ad=3.4p  ps=20.7u pd=20.7u
xmik   a1   pv   vdd  vdd  sg13_lv_pmos w=8u   l=0.5u ng=8  as=2.72p ad=2.72p ps=16.7u pd=16.7u
* k floor, 0.20 I0, the same two fingers as the unit source
xmfl   a1   pg   vdd  vdd  sg13_lv_pmos w=2u   l=0.5u ng=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrep2a a2   r2a  vg2  vss  xres
xrep2b r2a  r2b  vg2  vss  xres
xrep2c r2b  m    vg2  vss  xres
xrep1a a1   r1a  vg1r vss  xres
xrep1b r1a  r1b  vg1r vss  xres
xrep1c r1b  m    vg1r vss  xres
* a1 clamp, one VGS above a2 while the R1 chain is off, zero volts at balance
xma1cl a1   a1   a2   vss  sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmm    m    nmg  vss  vss  sg13_lv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnmoff nmg enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* centring loop, mean of a2 and m held at vr
* Two pairs with their own tails, a2 against vr and m against vr. The odd
* transfer of each pair puts the mean exactly on vr for any drop. A single
* split pair weighted the lower gate more and sat 19 mV off at a 107 mV drop.
xamta  amta ib   vdd  vdd  sg13_lv_pmos w=1.2u l=2u   as=0.41p ad=0.41p ps=3.08u pd=3.08u
xamtb  amtb ib   vdd  vdd  sg13_lv_pmos w=1.2u l=2u   as=0.41p ad=0.41p ps=3.08u pd=3.08u
xamp1a amf1 a2   amta amta sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xamp2a amf2 vr   amta amta sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xamp1b amf1 m    amtb amtb sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xamp2b amf2 vr   amtb amtb sg13_lv_pmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xams1  amf1 vbn  vss  vss  sg13_lv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xams2  amf2 vbn  vss  vss  sg13_lv_nmos w=1u   l=2u   as=0.34p ad=0.34p ps=2.68u pd=2.68u
xamc1  amh1 vcn  amf1 vss  sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamc2  nm   vcn  amf2 vss  sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaml1  amg1 amh1 vdd  vdd  sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xaml2  amg2 amh1 vdd  vdd  sg13_lv_pmos w=2u   l=1u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamk1  amh1 vcp  amg1 vdd  sg13_lv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xamk2  nm   vcp  amg2 vdd  sg13_lv_pmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xcm    m    nmg  cap_cmim w=10u l=10u

* ------------------------------------------------------------------------------
* servo, a1 against a2
* tail and half sinks from k I0 copies, 0.75 uA plus two Ips
xastf  ast  pg   vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xastk  ast  pv   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u ng=4  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xakf   akn  pg   vdd  vdd  sg13_lv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xakk   akn  pv   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u ng=4  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xakd   akn  akn  vss  vss  sg13_lv_nmos w=8u   l=4u   as=2.72p ad=2.72p ps=16.7u pd=16.7u
xaknoff akn enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slew boost, 3 uA more in the tail and the sinks from en until pv is
* released
xastb  astb pg   vdd  vdd  sg13_lv_pmos w=2u   l=0.5u ng=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xastw  ast  rdydb astb vdd sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xakb   akb  pg   vdd  vdd  sg13_lv_pmos w=2u   l=0.5u ng=2  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xakw   akn  rdydb akb vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* pair, load and sinks, 1 uA folded branch, long sinks and loads for offset
xasp1  asf1 a2   ast  ast  sg13_lv_pmos w=8u   l=1u   as=2.72p ad=2.72p ps=16.7u pd=16.7u
xasp2  asf2 a1   ast  ast  sg13_lv_pmos w=8u   l=1u   as=2.72p ad=2.72p ps=16.7u pd=16.7u
xass1  asf1 vbn  vss  vss  sg13_lv_nmos w=2u   l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xass2  asf2 vbn  vss  vss  sg13_lv_nmos w=2u   l=8u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xask1m asf1 akn  vss  vss  sg13_lv_nmos w=4u   l=4u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xask2m asf2 akn  vss  vss  sg13_lv_nmos w=4u   l=4u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xasc1  ash1 vcn  asf1 vss  sg13_lv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xasc2  so1  vcn  asf2 vss  sg13_lv_nmos w=4u   l=1u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xasl1  asg1 ash1 vdd  vdd  sg13_lv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xasl2  asg2 ash1 vdd  vdd  sg13_lv_pmos w=4u   l=2u   as=1.36p ad=1.36p ps=8.68u pd=8.68u
xask1  ash1 vcp  asg1 vdd  sg13_lv_pmos w=8u   l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xask2  so1  vcp  asg2 vdd  sg13_lv_pmos w=8u   l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmso1off so1 en  vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output stage, 4 uA
* At VCTRL 0 vg1 sits 64 to 75 mV below vdd and xmo is in triode, so after
* the start so1 climbs back to its level on the servo's small-signal current
* alone. Every gate and source on so1 is kept small for that reason: with xmo
* at 6 um, xmsen at 2 um and xmcl at 4 um, vg1 rose 37 mV past its level at
* ss_hot and took about 100 ns to return.
xmo    vg1  so1  vdd  vdd  sg13_lv_pmos w=3u   l=0.5u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmos   vg1  vbn  vss  vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvg1off vg1 enb vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xcs    vg1  asf2 cap_cmim w=8u l=8u

* so1 anti-windup
* xmsen is a third of xmo against a 4 uA sink, so scl trips at about 12 uA in
* xmo at every corner. The follower's gate then sits 0.6 V below so1 at the
* operating point. A diode from scl into so1 sat at zero VGS with 0.8 V across
* it and its leakage moved k by 0.012 at ff_hot.
xmsen  scl  so1  vdd  vdd  sg13_lv_pmos w=1u   l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmsnk  scl  vbn  vss  vss  sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmcl   vdd  scl  so1  vss  sg13_lv_nmos w=1.5u l=0.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* wire loads
cw_a1  a1   vss  5f
cw_a2  a2   vss  5f
cw_m   m    vss  5f
cw_q3  q3   vss  5f
.ends mapper
