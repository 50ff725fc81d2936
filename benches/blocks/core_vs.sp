thermo core vs against temperature

vdd vdd 0 {vdd}
iref vdd iref 2u
xcore vdd 0 iref vs vbn x x g sd iref thermo_core
* opamp input gate as the load
xload 0 vs 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(vs) i(vdd)
dc temp 0 70 1

* the sweep must reach 70 C for every index below to exist
if length(v(vs)) = 71
  let vs0 = v(vs)[0]
  let vs35 = v(vs)[35]
  let vs37 = v(vs)[37]
  let vs70 = v(vs)[70]
  let slope = (vs70 - vs0) / 70
  let deg = vector(71)
  let dev = abs(v(vs) - (vs0 + slope * deg))
  let inl = vecmax(dev) / abs(slope)
  let tc = slope * 1000
  let core0 = -i(vdd)[0] * 1e6
  let core37 = -i(vdd)[37] * 1e6
  let core70 = -i(vdd)[70] * 1e6
  echo vs_0c_v = $&vs0
  echo vs_35c_v = $&vs35
  echo vs_37c_v = $&vs37
  echo vs_70c_v = $&vs70
  echo tc_mv_c = $&tc
  echo inl_c = $&inl
  echo core_0c_ua = $&core0
  echo core_37c_ua = $&core37
  echo core_70c_ua = $&core70
else
  echo error: temperature sweep stopped early
end
.endc
.end
