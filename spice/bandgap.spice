* ------------------------------------------------------------------------------
* bandgap.spice
* PTAT core and VR reference from pnpMPA diodes
* ------------------------------------------------------------------------------
* The amplifier holds na and nb equal, so a 1:8 pnpMPA pair sets a PTAT current
* VT ln 8/R0 in both core branches, 1.5 uA at 27 C. xmp3 and xmp4 copy it into
* the output, where vref = (I3 + VEB3/R3b)(R3a || R3b) adds the base-emitter
* voltage of xq3 in the ratio that cancels its drift. Only ratios of rppd set
* vref, so the resistor corner cancels. The core holds no resistor to ground,
* which keeps na and nb fast and leaves zero current as its only false state.
*
* pnpMPA sits with base and collector on vss, as a diode. npn13G2 is not used,
* because it stalls in ngspice at zero current and when cold.
*
* The level above ties pgs to pg, so that a testbench can open the loop there.
*
* node levels, bias testbench
*                   ss_cold      ss_hot
*   na, nb          0.82         0.66
*   ne              0.77         0.59
*   nv              0.80         0.66
*   no              0.82         0.79
*   pg, pgs         0.62         0.64
*   dm              0.61         0.65
*   tail            0.41         0.34
*   sc, st          1.10, 0      1.10, 0
*   vref            0.281        0.280

.subckt bandgap vdd vss ena enb nbias vref pg pgs

* ------------------------------------------------------------------------------
* ptat core, 1.5 uA a branch, 1:8 pnp
xmp1    na     pgs    vdd    vdd   sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp2    nb     pgs    vdd    vdd   sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq1     vss    vss    na     pnpMPA
xqn1    vss    vss    ne     pnpMPA
xqn2    vss    vss    ne     pnpMPA
xqn3    vss    vss    ne     pnpMPA
xqn4    vss    vss    ne     pnpMPA
xqn5    vss    vss    ne     pnpMPA
xqn6    vss    vss    ne     pnpMPA
xqn7    vss    vss    ne     pnpMPA
xqn8    vss    vss    ne     pnpMPA
xr0     nb     ne     vss    rppd w=0.5u l=70u

* ------------------------------------------------------------------------------
* output, vref = (I3 + VEB3/R3b)(R3a || R3b)
* xmc3 holds the drain of xmp3 one VSG above vref, near the core drains, so
* that its copy ratio does not move with VEB over temperature.
xmp3    no     pgs    vdd    vdd   sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc3    vref   vref   no     vdd   sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp4    nv     pgs    vdd    vdd   sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xq3     vss    vss    nv     pnpMPA
xr3a    vref   vss    vss    rppd w=0.5u l=177u
xr3b    vref   nv     vss    rppd w=0.5u l=570u

* ------------------------------------------------------------------------------
* amplifier, 5 uA
* The loads run at the current density of the core PMOS, so that pg sits at
* the level of dm and the amplifier adds no systematic offset. At a third of
* that density vref moved 11 mV with the tail current.
xmt     tail   nbias  vss    vss   sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xma     pg     na     tail   vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmb     dm     nb     tail   vss   sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmla    pg     dm     vdd    vdd   sg13_lv_pmos w=3.2u l=1u as=1.09p ad=1.09p ps=7.08u pd=7.08u
xmlb    dm     dm     vdd    vdd   sg13_lv_pmos w=3.2u l=1u as=1.09p ad=1.09p ps=7.08u pd=7.08u
xmgoff  pg     ena    vdd    vdd   sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmdoff  dm     ena    vdd    vdd   sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ------------------------------------------------------------------------------
* enable kicks
* At the EN edge enk falls and lands pg and dm near their operating levels,
* and ena lifts na, ne and nv most of the way to VEB, so the core starts at
* about its final current instead of charging its nodes from 1.5 uA. xcna
* also makes na as slow as nb with ne, so the amplifier sees no step while
* the nodes rise.
xmkp    enk    ena    vdd    vdd   sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkn    enk    ena    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xckp    pg     enk    cap_cmim w=5u l=5u
xckd    dm     enk    cap_cmim w=3u l=3u
xcna    na     ena    cap_cmim w=4u l=4u
xcne    ne     ena    cap_cmim w=6.5u l=6.5u
xcnv    nv     ena    cap_cmim w=5u l=5u

* ------------------------------------------------------------------------------
* start-up, 0.6 uA
* A copy of the core current races a 0.6 uA sink. While the copy is below it,
* st is high and a 1.2 uA sink pulls pg down, so zero current is never held.
xmsc    sc     pgs    vdd    vdd   sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmsk    sc     nbias  vss    vss   sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsoff  sc     enb    vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmip    st     sc     vdd    vdd   sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmin    st     sc     vss    vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmss    pg     st     sl     vss   sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmsl    sl     nbias  vss    vss   sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends bandgap
