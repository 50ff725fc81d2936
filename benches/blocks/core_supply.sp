thermo core vs against supply

vdd vdd 0 {vdd}
iref vdd iref 2u
xcore vdd 0 iref vs vbn x x g sd iref thermo_core
xload 0 vs 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
save v(vs) i(vdd)
dc vdd 1.62 1.98 0.01

if length(v(vs)) = 37
  let shift = (v(vs)[36] - v(vs)[0]) * 1000
  let span = (vecmax(v(vs)) - vecmin(v(vs))) * 1000
  let lo = -i(vdd)[0] * 1e6
  let hi = -i(vdd)[36] * 1e6
  echo supply_shift_mv = $&shift
  echo supply_span_mv = $&span
  echo core_162_ua = $&lo
  echo core_198_ua = $&hi
else
  echo error: supply sweep stopped early
end
.endc
.end
