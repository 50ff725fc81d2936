openpin: trim and range pins left open take the mid code in range 0
* every point is a one-step temperature sweep from 37 c, read at its first point
.param code=16 rng=0
.include benches/transfer.inc
.include benches/drive.inc
.include benches/channel.inc

.control
set num_threads=1

* scalars kept across analyses live in the const plot
setplot const
let driven = 0
let s0 = 0
let all_open_c = 0
dc temp 37 38 1
let driven = v(vout)[0]
let s0 = v(transfer_s0)[0]

* every pin open, then trim4 alone open with the others driven
alter rtrim0 = 1e12
alter rtrim1 = 1e12
alter rtrim2 = 1e12
alter rtrim3 = 1e12
alter rtrim4 = 1e12
alter rrange = 1e12
dc temp 37 38 1
let all_open_c = abs(v(vout)[0] - driven)/abs(s0)
alter rtrim0 = 1k
alter rtrim1 = 1k
alter rtrim2 = 1k
alter rtrim3 = 1k
alter rrange = 1k
dc temp 37 38 1
let one_open_c = abs(v(vout)[0] - driven)/abs(s0)
let error_c = all_open_c
if one_open_c > error_c
  let error_c = one_open_c
end
echo "all_open_c = $&all_open_c"
echo "one_open_c = $&one_open_c"
echo "error_c = $&error_c"
.endc
.end
