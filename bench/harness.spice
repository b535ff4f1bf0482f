* ------------------------------------------------------------------------------
* harness.spice
* Bench sources and loads around one Duilex
* ------------------------------------------------------------------------------
* Parameters set by the deck: ain (peak of I_INP - I_INN), fin, vctrl, and
* vctrl2 reached at tctl, en0 and en1 either side of the EN edge at ten. The
* signal sources also carry ac 0.5 each way, so an .ac run drives a
* differential 1. The source resistors are noiseless for the noise bench.
* The tone's phase against t = 0 (phase, plus dphase that a deck moves
* between its own runs) and two disables (EN at 0 V from toff to tback and
* from toff2 to tback2) have defaults here, which the wake benches move.
.param phase=0 dphase=0 toff=1 tback=2 toff2=3 tback2=4

* supplies
vdd   VDD 0 {vdd}
vss   VSS 0 0
vbb   vbb 0 {vdd}

* IBIAS from a PMOS mirror on its own supply
ibref pref 0 20u
xmbd  pref pref vbb vbb sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmbo  ibs  pref vbb vbb sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
vsib  ibs  IBIAS 0

* Norton inputs, 50 kOhm and 50 fF to VCMI, equal and opposite
vcmi  cmi 0 0.75
rsp   cmi srcp 50k noisy=0
csp   srcp 0 50f
isp   0 srcp dc 0 ac 0.5 0 sin(0 {ain/2} {fin} 0 0 {phase+dphase})
vsinp srcp INP 0
rsn   cmi srcn 50k noisy=0
csn   srcn 0 50f
isn   0 srcn dc 0 ac 0.5 180 sin(0 {-ain/2} {fin} 0 0 {phase+dphase})
vsinn srcn INN 0

* rppd loads of 1 kOhm to 0.6 V
vload load 0 0.6
vsoutp OUTP loadp 0
xrlp  loadp load 0 rppd w=0.5u l=1.7u
vsoutn OUTN loadn 0
xrln  loadn load 0 rppd w=0.5u l=1.7u

* control through 10 kOhm
vctl  ctls 0 dc {vctrl} pwl(0 {vctrl} {tctl} {vctrl} {tctl+10n} {vctrl2})
rctl  ctls VCTRL 10k

* enable through 500 Ohm, 200 ps edges
ven   ens 0 dc {en1} pwl({ten} {en0} {ten+200p} {en1} {toff} {en1} {toff+200p} 0 {tback} 0 {tback+200p} {en1}
+                      {toff2} {en1} {toff2+200p} 0 {tback2} 0 {tback2+200p} {en1})
ren   ens EN 500
