slope sampler, supply current asleep and in each static state, control pin load

vsupply vdd 0 {vdd}

* the default gmin across every junction would add about 2 pA each
.option gmin=1e-15
bcorner corner_temp 0 v = temper

* asleep: channel output, taps and every control input at vss
vsignal vin 0 0
vlow vlo 0 0
vhigh vhi 0 0
vsel_in sel_in 0 pulse(0 0 1u 1n 1n 1u 4u)
vsel_lo sel_lo 0 pulse(0 0 1u 1n 1n 1u 4u)
vsel_hi sel_hi 0 pulse(0 0 1u 1n 1n 1u 4u)
vsample sample 0 pulse(0 0 1u 1n 1n 1u 4u)
vramp ramp 0 0

* top belongs to the comparator, held here by a weak resistor
rtop top 0 1g

Xsampler vdd 0 vin vlo vhi sel_in sel_lo sel_hi sample ramp top slope_sampler

.control
set num_threads=1
save v(vdd) i(vsupply) i(vsel_in) i(vsel_lo) i(vsel_hi) i(vsample) v(corner_temp) v(xsampler.plate) v(xsampler.input) v(xsampler.lo_bar) v(xsampler.in_gate_n) v(xsampler.in_gate_p) v(xsampler.lo_gate) v(xsampler.hi_gate_n) v(xsampler.hi_gate_p) v(xsampler.ground_gate)

* supply current from a transient, averaged over its second half
tran 100n 20u
let supply = v(vdd)[0]
set supply_level = $&supply
let corner = v(corner_temp)[0]
let current = 1e99
meas tran current avg i(vsupply) from=10u to=20u
if current > 1e98
  quit 1
end
let sleep_corner = -1e9*current
echo "sleep_current_corner_na = $&sleep_corner"
echo "corner_temp_c = $&corner"

* every node at a rail
let last_point = length(v(xsampler.plate)) - 1
let worst = abs(v(xsampler.plate)[last_point])
foreach node input in_gate_n lo_gate hi_gate_n
  let distance = abs(v(xsampler.$node)[last_point])
  if distance > worst
    let worst = distance
  end
end
foreach node in_gate_p lo_bar hi_gate_p ground_gate
  let distance = abs(supply - v(xsampler.$node)[last_point])
  if distance > worst
    let worst = distance
  end
end
let worst_mv = 1e3*worst
echo "sleep_rail_distance_mv = $&worst_mv"

* asleep at 37 C
option temp=37
tran 100n 20u
let current = 1e99
meas tran current avg i(vsupply) from=10u to=20u
if current > 1e98
  quit 1
end
let sleep_body = -1e9*current
echo "sleep_current_na = $&sleep_body"

* awake, each static state at 37 C, input at the top of its range
alter vsignal dc = 1.4
alter vlow dc = 0.197
alter vhigh dc = 1.12
alter @vsample[pulse] = [ $supply_level $supply_level 1u 1n 1n 1u 4u ]
tran 100n 20u
let current = 1e99
meas tran current avg i(vsupply) from=10u to=20u
if current > 1e98
  quit 1
end
let awake = -1e9*current
echo "awake_floating_na = $&awake"
alter @vsel_in[pulse] = [ $supply_level $supply_level 1u 1n 1n 1u 4u ]
tran 100n 20u
let current = 1e99
meas tran current avg i(vsupply) from=10u to=20u
if current > 1e98
  quit 1
end
let awake = -1e9*current
echo "awake_sel_in_na = $&awake"
alter @vsel_in[pulse] = [ 0 0 1u 1n 1n 1u 4u ]

alter @vsel_lo[pulse] = [ $supply_level $supply_level 1u 1n 1n 1u 4u ]
tran 100n 20u
let current = 1e99
meas tran current avg i(vsupply) from=10u to=20u
if current > 1e98
  quit 1
end
let awake = -1e9*current
echo "awake_sel_lo_na = $&awake"
alter @vsel_lo[pulse] = [ 0 0 1u 1n 1n 1u 4u ]

alter @vsel_hi[pulse] = [ $supply_level $supply_level 1u 1n 1n 1u 4u ]
tran 100n 20u
let current = 1e99
meas tran current avg i(vsupply) from=10u to=20u
if current > 1e98
  quit 1
end
let awake = -1e9*current
echo "awake_sel_hi_na = $&awake"
alter @vsel_hi[pulse] = [ 0 0 1u 1n 1n 1u 4u ]

* control pin load, charge of one rising edge over the swing, one pin at a time
alter @vsample[pulse] = [ 0 $supply_level 7u 1n 1n 1u 100u ]
alter @vsel_in[pulse] = [ 0 $supply_level 1u 1n 1n 1u 100u ]
alter @vsel_lo[pulse] = [ 0 $supply_level 3u 1n 1n 1u 100u ]
alter @vsel_hi[pulse] = [ 0 $supply_level 5u 1n 1n 1u 100u ]
tran 1n 9u
let pin_in = 1e99
let pin_lo = 1e99
let pin_hi = 1e99
let pin_sample = 1e99
meas tran pin_in integ i(vsel_in) from=0.9u to=1.9u
meas tran pin_lo integ i(vsel_lo) from=2.9u to=3.9u
meas tran pin_hi integ i(vsel_hi) from=4.9u to=5.9u
meas tran pin_sample integ i(vsample) from=6.9u to=7.9u
if pin_in > 1e98 or pin_lo > 1e98 or pin_hi > 1e98 or pin_sample > 1e98
  quit 1
end
let load_in = -1e15*pin_in/$supply_level
let load_lo = -1e15*pin_lo/$supply_level
let load_hi = -1e15*pin_hi/$supply_level
let load_sample = -1e15*pin_sample/$supply_level
echo "sel_in_load_ff = $&load_in"
echo "sel_lo_load_ff = $&load_lo"
echo "sel_hi_load_ff = $&load_hi"
echo "sample_load_ff = $&load_sample"
.endc

.end
