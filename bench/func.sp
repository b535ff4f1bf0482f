* func: whole circuit, EN edge, 10 MHz tone at VCTRL 0 then 1.0 V
* ------------------------------------------------------------------------------
* The tone runs from the start; EN rises at 50 ns. VCTRL steps from 0 to 1.0 V
* at 1.6 us, and the gain is read over ten periods at each setting.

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

.param vdd=1.2 ain=2u fin=10meg en0=0 en1={vdd} ten=50n
.param vctrl=0 vctrl2=1.0 tctl=1.6u
.option num_threads=1 reltol=1e-4 method=gear

.control
* A 0.5 ns step reads both gains within 0.0001 dB of a 0.2 ns step (ss_hot).
tran 0.5n 2.7u 0 0.5n
write func.raw v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
