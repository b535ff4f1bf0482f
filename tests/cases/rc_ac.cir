* rc ac sweeps at two settings
iinp 0 a dc 0 ac 1
vsinp a np 0
r1p np 0 1k
cp np 0 1p
r2p np mp 1k
vsoutp mp 0 0
iinn 0 b dc 0 ac 1 180
vsinn b nn 0
r1n nn 0 1k
cn nn 0 1p
r2n nn mn 1k
vsoutn mn 0 0
.option num_threads=1
.control
set num_threads=1
ac dec 100 1meg 10g
write ac_high.raw frequency i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
alter cp 2p
alter cn 2p
alter r2p 3k
alter r2n 3k
ac dec 100 1meg 10g
set filetype=ascii
write ac_low.raw frequency i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
.endc
.end
