supply_step: 50 mV supply step with a 1 ns edge at mid-scale, both ranges
.include bench/fd/channel.inc
Vdd vdd 0 pwl(0 {vdd} 5u {vdd} 5.001u {vdd + 0.05})
Vrange range_source 0 0
Iph inp 0 1.25e-6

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

* 100 kOhm range, then 10 kOhm at the same output level
tran 1n 10u
let out_diff = v(outp) - v(outn)
write supply_step_100k.raw out_diff
let excursion_mv = 1000 * vecmax(abs(out_diff - out_diff[0]))
echo "100 kOhm range: the differential output moves at most $&excursion_mv mV"

alter vrange dc = $high
alter iph dc = 12.5e-6
tran 1n 10u
let out_diff = v(outp) - v(outn)
write supply_step_10k.raw out_diff
let excursion_mv = 1000 * vecmax(abs(out_diff - out_diff[0]))
echo "10 kOhm range: the differential output moves at most $&excursion_mv mV"
.endc
.end
