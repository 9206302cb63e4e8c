switches: long record of range switches and photocurrent steps on the model
.include bench/channel.inc
Vdd vdd 0 {vdd}
.include schedule.inc

.control
set num_threads=1
save out

* load return at the dark level plus 125 mV, with the sources at their values at 0 s
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v

run
write switches.raw v(out)
.endc
.end
