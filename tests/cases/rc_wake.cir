* tone under an rc envelope started by EN
.param tau=45.07n phase=0
iinp 0 a sin(0 1u 10meg 0 0 {phase})
vsinp a np 0
r1p np 0 1k
iinn 0 b sin(0 -1u 10meg 0 0 {phase})
vsinn b nn 0
r1n nn 0 1k
ven en 0 pwl(0 0 199.5n 0 200.5n 1.2)
renv en env 1k
cenv env 0 {tau/1k}

* output gain 0.5 scaled by the envelope, -1 dB at 2.2187 tau after the EN edge
bop 0 xp i =  0.25 * (i(vsinp) - i(vsinn)) * v(env) / 1.2
bon 0 xn i = -0.25 * (i(vsinp) - i(vsinn)) * v(env) / 1.2
vsoutp xp lp 0
rlp lp 0 1k
vsoutn xn ln 0
rln ln 0 1k
.option num_threads=1
.control
set num_threads=1
tran 0.2n 2.5u 0 0.5n
write wake.raw time v(en) i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
