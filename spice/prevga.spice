* ------------------------------------------------------------------------------
* prevga.spice
* Complementary pre-VGA current amplifier, one half
* ------------------------------------------------------------------------------
* The input current enters a PMOS common-gate stage and develops v_x across R1
* at node x. A PMOS follower shifts x up to g, which drives the gates of two
* complementary copies (gain (gmn + gmp) R1 each). The follower current is
* servoed so that a quarter-size replica copy, driven from vr through a
* matching follower, balances its NMOS and PMOS currents with its drain held
* near vr. The x sink gate xcm comes from the common-mode loop in the bias
* block. vshr is the replica follower's bias gate; the level above ties it to
* vsh, which closes the servo loop.
*
* node levels       ss_cold      ss_hot
*   in              0.80         0.72
*   vcg             0.27         0.30
*   x, r            0.28         0.28
*   g               0.70         0.62
*   oa, ob          0.28         0.28

.subckt prevga vdd vss in vr vg1 ib en oa ob xcm x vsh vshr

* ------------------------------------------------------------------------------
* bias from ib
xmib   ib  ib  vdd  vdd  sg13_lv_pmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmpoff ib  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* common-gate input, 20 uA
xmcs   in   ib  vdd  vdd  sg13_lv_pmos w=8u   l=0.5u ng=2  as=2.72p ad=2.72p ps=16.7u pd=16.7u
xmcg   x    vcg  in   in   sg13_lv_pmos w=9u   l=0.13u ng=2 as=3.06p ad=3.06p ps=18.7u pd=18.7u
xmxs   x    xcm  vss  vss  sg13_lv_nmos w=4u   l=1u    as=1.36p ad=1.36p ps=8.68u pd=8.68u
xr1    x    vr   vg1  vss  xres

* gate of the input stage, 10 uA into 27 kOhm
xmvr   vcg  ib  vdd  vdd  sg13_lv_pmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrcg   vcg  vcgs vss  rppd w=0.5u l=50u
xmvsw  vcgs en   vss  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmvoff vcg  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* level shift x to g, 40 uA less what the servo steals
xmfs   g    ib   vdd  vdd  sg13_lv_pmos w=16u  l=0.5u ng=4  as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmfst  g    vsh  vss  vss  sg13_lv_nmos w=2u   l=0.5u  as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmf    fd   x    g    g    sg13_lv_pmos w=12u  l=0.13u ng=3 as=4.08p ad=4.08p ps=24.7u pd=24.7u
xmfsw  fd   en   vss  vss  sg13_lv_nmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmgoff g    en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* complementary copies to na (oa) and nb (ob)
xmpa   oa   g    vdd  vdd  sg13_lv_pmos w=16u  l=0.2u ng=4  as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmna   oa   g    vss  vss  sg13_lv_nmos w=1u   l=0.2u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpb   ob   g    vdd  vdd  sg13_lv_pmos w=16u  l=0.2u ng=4  as=5.44p ad=5.44p ps=32.7u pd=32.7u
xmnb   ob   g    vss  vss  sg13_lv_nmos w=1u   l=0.2u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ------------------------------------------------------------------------------
* balance servo: quarter-size replica follower and copy
xmfsr  gr   ib   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmfstr gr   vshr vss  vss  sg13_lv_nmos w=0.5u l=0.5u  as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmfr   fdr  vr   gr   gr   sg13_lv_pmos w=3u   l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmfrsw fdr  en   vss  vss  sg13_lv_nmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmgroff gr  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmpr   r    gr   vdd  vdd  sg13_lv_pmos w=4u   l=0.2u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmnr   r    gr   vss  vss  sg13_lv_nmos w=0.25u l=0.2u as=0.085p ad=0.085p ps=1.18u pd=1.18u
xrr    r    vr   vss  rppd w=0.5u l=19u

* servo amplifier, 10 uA, output on vsh
xmst   st   ib  vdd  vdd  sg13_lv_pmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsa   sa   vr   st   st   sg13_lv_pmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsb   vsh  r    st   st   sg13_lv_pmos w=4u   l=0.5u  as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsl1  sa   sa   vss  vss  sg13_lv_nmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsl2  vsh  sa   vss  vss  sg13_lv_nmos w=2u   l=1u    as=0.68p ad=0.68p ps=4.68u pd=4.68u
xccomp vsh  vss  cap_cmim w=10u l=10u
xmshoff vsh enb  vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* local enable inverter
xmei_p enb  en   vdd  vdd  sg13_lv_pmos w=1u   l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmei_n enb  en   vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
cw_x   x    vss  5f
cw_g   g    vss  5f
cw_oa  oa   vss  5f
cw_ob  ob   vss  5f
.ends prevga
