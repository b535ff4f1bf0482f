* gain step and harmonics on a 10 MHz tone
iinp 0 a sin(0 1u 10meg)
vsinp a np 0
r1p np 0 1k
iinn 0 b sin(0 -1u 10meg)
vsinn b nn 0
r1n nn 0 1k

* gain 0.1 before 2 us and 3.162 after, HD2 1% and HD3 0.5% as Chebyshev terms
bx xs 0 v = (i(vsinp) - i(vsinn)) / 2u
rx xs 0 1k
bop 0 xp i =  0.5 * (time < 2u ? 0.1 : 3.16227766) * 2u * (v(xs) + 0.01 * (2*v(xs)*v(xs) - 1) + 0.005 * (4*v(xs)*v(xs)*v(xs) - 3*v(xs)))
bon 0 xn i = -0.5 * (time < 2u ? 0.1 : 3.16227766) * 2u * (v(xs) + 0.01 * (2*v(xs)*v(xs) - 1) + 0.005 * (4*v(xs)*v(xs)*v(xs) - 3*v(xs)))
vsoutp xp lp 0
rlp lp 0 1k
clp lp 0 1p
vsoutn xn ln 0
rln ln 0 1k
cln ln 0 1p

* tight tolerances, because reltol=1e-3 moves the harmonics by 0.1% of their size
.option num_threads=1 reltol=1e-7 abstol=1e-18
.control
set num_threads=1
tran 0.2n 4u 0 0.5n
write func.raw time i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
