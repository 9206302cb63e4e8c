ripple: supply rejection of the model from 10 kHz to 10 MHz, dark, mid-scale and full scale on both ranges
.include bench/channel.inc
Vdd vdd 0 dc {vdd} ac 1
Vrange range_source 0 0
Iph in 0 0

.control
set num_threads=1

* load return at the dark level plus 125 mV
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
let high_v = v(vdd)
set high = "$&high_v"

* 100 kOhm range
alter iph dc = 0
ac dec 40 10k 10meg
write ripple_100k_dark.raw v(out) v(vdd)
alter iph dc = 1.25e-6
ac dec 40 10k 10meg
write ripple_100k_mid.raw v(out) v(vdd)
alter iph dc = 2.5e-6
ac dec 40 10k 10meg
write ripple_100k_full.raw v(out) v(vdd)

* 10 kOhm range
alter vrange dc = $high
alter iph dc = 0
ac dec 40 10k 10meg
write ripple_10k_dark.raw v(out) v(vdd)
alter iph dc = 12.5e-6
ac dec 40 10k 10meg
write ripple_10k_mid.raw v(out) v(vdd)
alter iph dc = 25e-6
ac dec 40 10k 10meg
write ripple_10k_full.raw v(out) v(vdd)
.endc
.end
