power: supply power after a ramp, dark, 100 kOhm range, with each buffer's idle current
* blocks placed one by one, so that each buffer's supply pin has its own ammeter
.include bench/fd/blocks.inc

* supply, with an ammeter at each buffer's pin
Vdd vdd 0 dc {vdd} pwl(0 0 2u {vdd})
Vbufp vdd vdd_bufp 0
Vbufn vdd vdd_bufn 0

* nets joined where no probe sits
Vlinkp fb_p ota_outp 0
Vlinkn fb_n ota_outn 0

* range pin and photocurrent
Vrange range_source 0 0
Rrange range_source range 1k
Iph inp 0 dc 1.25e-6

* references
Iref vdd iref 10u
Rref vdd iref 10meg
Vvref vref_source 0 0.39
Rvref vref_source vref 1k

* photodiode on INP, dark photodiode on INN
Cpd inp 0 2.5p
Ileak inp 0 1n
Cpdn inn 0 2.5p
Ileakn inn 0 1n

* each load returned to its own output's mid-scale level
Rloadp outp midp 10k
Cloadp outp midp 5p
Vmidp midp 0 0.7
Rloadn outn midn 10k
Cloadn outn midn 5p
Vmidn midn 0 0.7

.control
set num_threads=1
save vdd i(vdd) i(vbufp) i(vbufn) outp outn

* mid-scale levels at the full supply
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

* dark, from the ramp with every node at zero; IREF and its 10 MOhm come from the same supply
* and are counted
alter iph dc = 0
tran 10n 20u uic
meas tran idd avg i(vdd) from=15u to=20u
meas tran vdd_v avg v(vdd) from=15u to=20u
meas tran bufp_a avg i(vbufp) from=15u to=20u
meas tran bufn_a avg i(vbufn) from=15u to=20u
let power_uw = -idd * vdd_v * 1e6
let idle_p_ua = bufp_a * 1e6
let idle_n_ua = bufn_a * 1e6
echo "power_uw = $&power_uw"
echo "idle_p_ua = $&idle_p_ua"
echo "idle_n_ua = $&idle_n_ua"
.endc
.end
