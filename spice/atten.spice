* ------------------------------------------------------------------------------
* atten.spice
* Negative-feedback attenuator, one half
* ------------------------------------------------------------------------------
* Io/Iin = -Gm (R1 - R2)/(1 + Gm (R1 + R2)), with Iin entering both na and
* nb from the two pre-VGA copies. R2 sits on na and R1 on nb, and both
* return to vr. The pair gates ina and inb are pins, so that the loop can be
* opened on the drawn cell; the level above ties them to na and nb.
*
* node levels, whole circuit at VCTRL 1.0 V, signal off
*                   ss_cold      ss_hot
*   na, nb          0.25, 0.25   0.25, 0.25
*   vr              0.26         0.26
*   vg1             0.79         0.73
*   vg2             1.14         1.14

.subckt atten vdd vss na nb ina inb vr vg1 vg2 ib en out
xota  vdd vss ina inb na nb ib en out ota
xr2   na vr vg2 vss xres
xr1   nb vr vg1 vss xres
.ends atten
