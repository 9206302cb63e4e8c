range_switch: range changed with 1.25 uA flowing, in both directions
.include bench/fd/channel.inc
Vdd vdd 0 {vdd}
Vrange range_source 0 pwl(0 0 5u 0 5.01u {vdd})
Iph inp 0 1.25e-6

.control
set num_threads=1
save outp outn vdd

* loads returned to each output's own mid-scale level, which the 100 kOhm range sits at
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

* 100 kOhm to 10 kOhm at 5 us
tran 2n 15u
let out_diff = v(outp) - v(outn)
write range_switch_down.raw out_diff

* 10 kOhm to 100 kOhm at 5 us
alter @vrange[pwl] = [ 0 $high 5u $high 5.01u 0 ]
tran 2n 15u
let out_diff = v(outp) - v(outn)
write range_switch_up.raw out_diff
.endc
.end
