noise: input-referred current noise of the differential output, 100 kOhm range, dark
.include bench/fd/channel.inc
Vdd vdd 0 {vdd}
Vrange range_source 0 0
Iph inp 0 dc 1.25e-6 ac 1

.control
set num_threads=1

* loads returned to each output's own mid-scale level
op
let mid_p = v(outp)
let mid_n = v(outn)
alter vmidp dc = $&mid_p
alter vmidn dc = $&mid_n
op
let mid_p = v(outp)
let mid_n = v(outn)
alter vmidp dc = $&mid_p
alter vmidn dc = $&mid_n

* referred to Iph through the differential transimpedance
alter iph dc = 0
noise v(outp,outn) iph dec 50 1k 1meg
let noise_na = inoise_total * 1e9
let out_uv = onoise_total * 1e6
echo "output noise $&out_uv uV rms"
echo "noise_100k_na_rms = $&noise_na"
setplot previous
write noise_density.raw inoise_spectrum
.endc
.end
