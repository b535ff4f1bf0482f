* divider gain law, one ac plot a control step
iinp 0 a dc 0 ac 1
vsinp a np 0
r1p np 0 1k
r2p np mp 1k
vsoutp mp 0 0
iinn 0 b dc 0 ac 1 180
vsinn b nn 0
r1n nn 0 1k
r2n nn mn 1k
vsoutn mn 0 0
.option num_threads=1
.control
set num_threads=1
set appendwrite
let step = 0
while step < 41
  let v = step / 40
  let r = 1k * (10^((30 - 25 * v) / 20) - 1)
  alter r2p = r
  alter r2n = r
  ac lin 1 1meg 1meg
  let control = v
  write gainlaw.raw frequency control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
  let step = step + 1
end
.endc
.end
