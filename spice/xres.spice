* ------------------------------------------------------------------------------
* xres.spice
* Two-MOSFET triode transresistor
* ------------------------------------------------------------------------------
* R = 1/(2 beta (VG - VR - VTH)), about 1.24 kOhm at tt with g at 1.2 V and
* a, r at 0.28 V. The two devices are in parallel with drain and source
* swapped, so the cell is symmetric between a and r. The reference paper
* takes this cell from Z. Wang's two-MOSFET transresistor, whose schematic is
* not in the text at hand, so the pair is built from the resistance law alone.
*
* node levels, whole circuit at VCTRL 1.0 V, signal off
*                   ss_cold      ss_hot
*   a, r            0.24 to 0.26 0.25 to 0.26
*   g (R2)          1.14         1.14

.subckt xres a r g b
xm1 a g r b sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm2 r g a b sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends xres
