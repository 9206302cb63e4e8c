overload: photocurrent flowing on the 10 kOhm range, switched to the 100 kOhm range and back, on the model
.include bench/channel.inc
Vdd vdd 0 {vdd}
.include schedule.inc

.control
set num_threads=1
save out in

* load return at the dark level plus 125 mV, with the sources at their values at 0 s
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v

run
write overload.raw v(out) v(in)
.endc
.end
