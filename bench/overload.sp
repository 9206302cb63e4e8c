overload: 20 uA on the 10 kOhm range, switched to the 100 kOhm range and back
.include bench/channel.inc
Vdd vdd 0 {vdd}
Vrange range_source 0 pwl(0 {vdd} 3u {vdd} 3.01u 0 8u 0 8.01u {vdd})
Iph in 0 pwl(0 0 1u 0 1.001u 20u)

.control
set num_threads=1
save out in vdd

* load return at the dark level plus 125 mV
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v

tran 1n 14u 0 4n
write overload.raw v(out) v(in)
meas tran out_held find v(out) at=7.9u
meas tran in_low min v(in) from=3u to=8u
let vdd_minus_out_held = v(vdd)[0] - out_held
echo "vdd_minus_out_held_v = $&vdd_minus_out_held"
echo "in_lowest_v = $&in_low"
.endc
.end
