buffer slew, 250 mV steps on the 100 kOhm resistor node through its sense gate, into 10 kOhm || 5 pF
* The buffer's own configuration lists neither the bias block nor the feedback network, so both come
* from their extracted netlists here; configurations that list them use their own.
.include build/merged/bias.spice
.include build/merged/feedback.spice
Vsupply vdd 0 {vdd}
I1 vdd iref 10u
R1 vdd iref 10meg
Xbias vdd 0 iref vbn vbnc vbp vbpc ibuf bias
Xfb vdd 0 ota_out in sense range feedback
Vbufsupply vdd vddbuf dc 0
Xbuf vddbuf 0 sense out ibuf ota_out buffer

* summing node held at its level; RANGE low through 1 kOhm selects 100 kOhm
Vin in 0 dc 0.3
Vrange rangepin 0 dc 0
Rrange rangepin range 1k

* Step with 1 ns edges on OTA_OUT and on the force node F100, so that only the sense gate
* carries charge to the buffer. Both ranges' sense gates are one size.
Vbase drive0 0 dc 0.3
Vstep drive drive0 dc 0 pulse(0 0.25 0.5u 1n 1n 1u 10u)
Vota ota_out drive dc 0
Vforce xfb.f100 drive dc 0

* the corner's own full scale: 25 uA through a copy of the 10 kOhm string, from 0.3 V
Ifull vdd full 25u
XRF1 full full1 0 rppd w=1u l=19.2u
XRF2 full1 fullbase 0 rppd w=1u l=19.2u
Vfullbase fullbase 0 dc 0.3

* load returned to mid-scale
Rload out ret 10k
Cload out ret 5p
Vret ret 0 dc 0.8

.control
set num_threads=1
save v(vdd) v(out) v(xbuf.x) v(xbuf.y) i(vbufsupply) v(full)

* mid-scale level, then the levels with the load returned there
dc vbase 0.3 0.55 0.005
meas dc level_mid find v(out) at=0.425
set mid = $&level_mid
alter vret dc = $mid
op
let full_v = v(full)
set full = "$&full_v"
dc vbase 0.3 0.6 0.005
let window = v(out) - v(xbuf.x)
let headroom = {vdd} - v(out)
meas dc out_dark_v find v(out) at=0.3
meas dc out_mid_v find v(out) at=0.425
meas dc out_full_v find v(out) at=$full
meas dc out_minus_x_dark_v find window at=0.3
meas dc vdd_minus_out_full_v find headroom at=$full
echo "sense_full_v = $full"
meas dc y_dark_v find v(xbuf.y) at=0.3
set mid = $&out_mid_v
alter vret dc = $mid

* idle at mid-scale
alter vbase dc = 0.425
alter @vstep[pulse] = [ 0 0 0.5u 1n 1n 1u 10u ]
tran 2n 0.5u
meas tran supply_idle find i(vbufsupply) at=0.45u
let idle_ua = abs(supply_idle)*1e6
echo "idle_ua = $&idle_ua"

* rising first
alter vbase dc = 0.3
alter @vstep[pulse] = [ 0 0.25 0.5u 1n 1n 1u 10u ]
tran 0.5n 2.5u 0 4n
write slew_rise_first.raw v(out)

* falling first
alter vbase dc = 0.55
alter @vstep[pulse] = [ 0 -0.25 0.5u 1n 1n 1u 10u ]
tran 0.5n 2.5u 0 4n
write slew_fall_first.raw v(out)
.endc
.end
