* supply: supply current enabled, then disabled
* ------------------------------------------------------------------------------
* EN falls at 1 us. IBIAS, the inputs and the loads stay connected, so the
* disabled figure is the larger of the VDD and VSS currents.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include spice/xres.spice
.include spice/ota.spice
.include spice/prevga.spice
.include spice/mapper.spice
.include spice/bandgap.spice
.include spice/bias.spice
.include spice/atten.spice
.include spice/duilex.spice
.include bench/harness.spice

xdut VDD VSS INP INN OUTP OUTN VCTRL EN IBIAS duilex

.param vdd=1.2 ain=0 fin=10meg en0={vdd} en1=0 ten=1u
.param vctrl=0.5 vctrl2=0.5 tctl=1
.option num_threads=1 reltol=1e-4 method=gear

.control
tran 1n 4u 0 1n
meas tran idd_on avg i(vdd) from=0.8u to=1u
meas tran idd_off_vdd avg i(vdd) from=3.5u to=4u
meas tran idd_off_vss avg i(vss) from=3.5u to=4u
let idd_on_ma = abs(idd_on)*1e3
let idd_off_vdd_ua = abs(idd_off_vdd)*1e6
let idd_off_vss_ua = abs(idd_off_vss)*1e6
let idd_off_ua = max(idd_off_vdd_ua, idd_off_vss_ua)
print idd_on_ma idd_off_vdd_ua idd_off_vss_ua idd_off_ua
.endc
.end
