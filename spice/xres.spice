* ------------------------------------------------------------------------------
* xres.spice
* Two-MOSFET triode transresistor
* ------------------------------------------------------------------------------
* R = 1/(2 beta (VG - VR - VTH)), about 1.24 kOhm at tt with g at 1.2 V and
* a, r at 0.28 V. The two devices are drawn as a matched pair, one with its
* drain on a and one with its drain on r, so the cell is symmetric and its
* even-order error cancels between the two halves of the amplifier.
*
* node levels       ss_cold      ss_hot
*   a, r            VR           VR
*   g (R2)          VDD 1.14     VDD 1.14

.subckt xres a r g b
xm1 a g r b sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 r g a b sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends xres
