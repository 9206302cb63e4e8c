thd: 200 mVpp differential at 100 kHz around mid-scale, both ranges
.include bench/fd/channel.inc
Vdd vdd 0 {vdd}
Vrange range_source 0 0
Iph inp 0 dc 1.25e-6 sin(1.25e-6 1e-6 100k)

.control
set num_threads=1
save outp outn vdd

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
let high_v = v(vdd)
set high = "$&high_v"

* 100 kOhm range, 1.25 uA +- 1 uA
tran 5n 70u 0 5n
let out_diff = v(outp) - v(outn)
write thd_100k.raw out_diff

* 10 kOhm range, 12.5 uA +- 10 uA
alter vrange dc = $high
alter @iph[sin] = [ 12.5e-6 10e-6 100k ]
tran 5n 70u 0 5n
let out_diff = v(outp) - v(outn)
write thd_10k.raw out_diff
.endc
.end
