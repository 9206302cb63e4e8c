noise: input-referred current noise, 100 kOhm range, dark
.include bench/channel.inc
Vdd vdd 0 {vdd}
Vrange range_source 0 0
Iph in 0 dc 0 ac 1

.control
set num_threads=1

* load return at the dark level plus 125 mV
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v

* referred to Iph through the channel's own transimpedance
noise v(out) iph dec 50 1k 1meg
let noise_na = inoise_total * 1e9
let out_uv = onoise_total * 1e6
echo "output noise $&out_uv uV rms"
echo "noise_100k_na_rms = $&noise_na"
setplot previous
write noise_density.raw inoise_spectrum
.endc
.end
