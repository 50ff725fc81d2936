kind = "models"
kit = "sky130"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.62
temp = 70

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.98
temp = 0

[[bench]]
name = "core_loop"
deck = "benches/blocks/core_loop.sp"

[[bench]]
name = "core_startup"
deck = "benches/blocks/core_startup.sp"
