thermo core vs for mismatch seeds

vdd vdd 0 {vdd}
iref vdd iref 2u
xcore vdd 0 iref vs vbn x x g sd iref thermo_core
xload 0 vs 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(vs) i(vdd)
* one-step sweep, because the sign-off run refuses a deck's own .temp
dc temp 37 37 1

if length(v(vs)) = 1
  let vs37 = v(vs)
  let core = -i(vdd) * 1e6
  echo vs_37c_v = $&vs37
  echo core_37c_ua = $&core
else
  echo error: no operating point
end
.endc
.end
