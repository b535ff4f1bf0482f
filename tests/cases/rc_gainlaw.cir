* gain law of -30 + 25 v(c) dB, two dc sweeps of the control and ac checks
vctl c 0 0
iinp 0 a dc 1u ac 1
vsinp a np 0
r1p np 0 1k
bop 0 mp i = i(vsinp) * pow(10, (25 * v(c) - 30) / 20)
vsoutp mp 0 0
iinn 0 b dc -1u ac 1 180
vsinn b nn 0
r1n nn 0 1k
bon 0 mn i = i(vsinn) * pow(10, (25 * v(c) - 30) / 20)
vsoutn mn 0 0
.option num_threads=1
.control
set num_threads=1
set appendwrite
foreach step 1u -1u
  alter iinp dc = $step
  alter iinn dc = -$step
  dc vctl 0 1 0.025
  let control = v(c)
  settype notype control
  write gainlaw.raw control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
  destroy all
end
foreach vset 0 0.5 1
  alter vctl dc = $vset
  ac lin 1 1meg 1meg
  let control = $vset
  write gainlaw_ac.raw control i(vsinp) i(vsinn) i(vsoutp) i(vsoutn)
  destroy all
end
.endc
.end
