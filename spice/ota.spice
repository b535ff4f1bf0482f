* ------------------------------------------------------------------------------
* ota.spice
* Attenuator transconductor, PMOS pair with output copy
* ------------------------------------------------------------------------------
* The pair devices return their own drain currents to na and nb, so between
* na and nb the pair is a floating conductance Gm = gm_a/2 with no mirror
* inside the loop. The b devices are quarter-size copies whose currents pass
* through NMOS mirrors of gain 3 to out, so out carries 1.5 Gm (v_na - v_nb).
* The output gain sets G0 so that 0 dB lies inside the law at every corner.
* ina and inb are the pair gates; the level above ties them to na and nb,
* which closes the attenuator loop.
*
* node levels, whole circuit at VCTRL 1.0 V, signal off
*                   ss_cold      ss_hot
*   na, nb          0.25, 0.25   0.25, 0.25
*   tail            0.78         0.71
*   d1, d2          0.51         0.46
*   out             0.59         0.60

.subckt ota vdd vss ina inb na nb ib en out

* bias from ib
xmib   ib   ib   vdd  vdd  sg13_lv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmoff  ib   en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* tail, 125 uA, 12.5 times ib
xmt1   tail ib   vdd  vdd  sg13_lv_pmos w=25u  l=0.5u ng=6 as=8.5p  ad=8.5p  ps=50.7u pd=50.7u
xmt2   tail ib   vdd  vdd  sg13_lv_pmos w=25u  l=0.5u ng=6 as=8.5p  ad=8.5p  ps=50.7u pd=50.7u

* sink reference, 10 uA into an NMOS diode
xmsr   nbias ib  vdd  vdd  sg13_lv_pmos w=4u   l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmsd   nbias nbias vss vss sg13_lv_nmos w=2u   l=2u   as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsoff nbias enb vss  vss  sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* pair, gm/ID 20 at 50 uA, bulk on tail
* The pair is wide and in moderate inversion because its gm sets the loop
* gain Gm (R1 + R2) at VCTRL 0, which is lowest at ff_cold. Its gate adds
* about 12 fF to na and nb.
xm1a   na   ina  tail tail sg13_lv_pmos w=48u  l=0.13u ng=12 as=16.3p ad=16.3p ps=96.7u pd=96.7u
xm2a   nb   inb  tail tail sg13_lv_pmos w=48u  l=0.13u ng=12 as=16.3p ad=16.3p ps=96.7u pd=96.7u

* output copies, quarter size
xm1b   d1   ina  tail tail sg13_lv_pmos w=12u  l=0.13u ng=3 as=4.08p ad=4.08p ps=24.7u pd=24.7u
xm2b   d2   inb  tail tail sg13_lv_pmos w=12u  l=0.13u ng=3 as=4.08p ad=4.08p ps=24.7u pd=24.7u

* sinks on na and nb, 50 uA, long for output resistance
xmna   na   nbias vss vss  sg13_lv_nmos w=10u  l=2u ng=2   as=3.4p  ad=3.4p  ps=20.7u pd=20.7u
xmnb   nb   nbias vss vss  sg13_lv_nmos w=10u  l=2u ng=2   as=3.4p  ad=3.4p  ps=20.7u pd=20.7u

* output mirrors, gain 3
* Each output side is three units of the diode's own 2 um, because one wide
* device does not ratio in the model (4 um carries 2.28 times 2 um).
xmn1   d1   d1   vss  vss  sg13_lv_nmos w=2u   l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1oa p1   d1   vss  vss  sg13_lv_nmos w=2u   l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1ob p1   d1   vss  vss  sg13_lv_nmos w=2u   l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn1oc p1   d1   vss  vss  sg13_lv_nmos w=2u   l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1   p1   p1   vdd  vdd  sg13_lv_pmos w=6u   l=0.3u as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmp1o  out  p1   vdd  vdd  sg13_lv_pmos w=6u   l=0.3u as=2.04p ad=2.04p ps=12.7u pd=12.7u
xmn2   d2   d2   vss  vss  sg13_lv_nmos w=2u   l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2oa out  d2   vss  vss  sg13_lv_nmos w=2u   l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2ob out  d2   vss  vss  sg13_lv_nmos w=2u   l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn2oc out  d2   vss  vss  sg13_lv_nmos w=2u   l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp1off p1  en   vdd  vdd  sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* d2 load
* out takes d1 through two mirrors and d2 through one, so the common-mode
* current of the copies leaked to out near 700 MHz and the gain at VCTRL 0
* peaked 5 dB at ss_hot. xmd2 slows d2 to match.
xmd2   vss  d2   vss  vss  sg13_lv_nmos w=2u   l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias line holds
* na and nb reach nbias through the sinks' gate-drain capacitance and the tail
* reaches ib through xmt1 and xmt2, which put a shelf of about 0.7 dB at 50 MHz
* and ss_hot into the response. Each line is held by a gate capacitor returned
* to an enable node that moves it the right way at the EN edge (en lifts nbias,
* enb pulls ib down). Plain capacitors to the rails delayed VR and every bias
* line by about 200 ns.
xmkn   nbias en   nbias vss  sg13_lv_nmos w=20u  l=6u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u
xmki   enb  ib   enb  vss  sg13_lv_nmos w=20u  l=6u ng=2 as=6.8p ad=6.8p ps=40.7u pd=40.7u

* local enable inverter, sized for xmki
xmei_p enb  en   vdd  vdd  sg13_lv_pmos w=4u   l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmei_n enb  en   vss  vss  sg13_lv_nmos w=2u   l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends ota
