block_buffer: buffer with its bias, gain, bandwidth, output resistance, idle and peak currents
Vsupply vdd 0 {vdd}
I1 vdd iref 10u
R1 vdd iref 10meg
Xbias vdd 0 iref vbn vbnc vbp vbpc ibuf bias

* the buffer's own supply current is read at this source, so an extracted netlist serves too
Vbuffer_supply vdd vdd_buffer 0
Xbuf vdd_buffer 0 sense out ibuf drive buffer

* input through 1 kOhm, 1 ns edges; FORCE before it, as OTA_OUT in the channel
Vbase drive0 0 dc 0.3 ac 0
Vstep drive drive0 dc 0 pwl(0 0 1u 0 1.001u 0.15 3u 0.15 3.001u 0 5u 0 5.001u -0.15 7u -0.15 7.001u 0)
Rin drive sense 1k

* load returned to mid-scale
Rload out ret 10k
Cload out ret 5p
Vret ret 0 dc 0.8

* output probe, and a hold at mid-scale that is open until the current test
Iprobe 0 out dc 0 ac 0
Rhold out hold 1e12
Vhold hold 0 dc 0.8

.control
set num_threads=1

* mid-scale level, then the level with the load returned there
dc vbase 0.3 0.55 0.005
meas dc level_mid find v(out) at=0.425
set mid = $&level_mid
alter vret dc = $mid
dc vbase 0.3 0.55 0.005
meas dc out_mid_v find v(out) at=0.425
set mid = $&out_mid_v
alter vret dc = $mid
alter vhold dc = $mid
alter vbase dc = 0.425

* gain and bandwidth, pin to pin
alter @vbase[acmag] = 1
ac dec 40 1k 1g
let gain = v(out) / v(sense)
let gain_db = db(gain)
meas ac gain_mid find gain_db at=1k
let gain_v_per_v = 10^(gain_mid / 20)
let band_edge_db = gain_mid - 3
meas ac bw_hz when gain_db = band_edge_db fall=1
meas ac peak_db max gain_db
let bw_mhz = bw_hz / 1e6
let peaking_db = peak_db - gain_mid
echo "gain_v_per_v = $&gain_v_per_v"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peaking_db"

* output resistance with the load taken out
alter @vbase[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 1k 1k
let z_load = real(v(out))
let rout_ohm = z_load * 10k / (10k - z_load)
echo "rout_ohm = $&rout_ohm"
alter @iprobe[acmag] = 0

* idle at mid-scale, from a transient
tran 2n 1u
meas tran idle_a avg i(vbuffer_supply) from=0.8u to=1u
let idle_ua = idle_a * 1e6
set idle_ua = "$&idle_ua"
echo "idle_ua = $idle_ua"

* OUT held at mid-scale through 1 Ohm, input 150 mV above and then below balance
alter rhold = 1
tran 1n 8u
let source_a = i(vhold)
let sink_a = -i(vhold)
meas tran balance_a avg source_a from=0.8u to=1u
meas tran source_peak_a max source_a from=1u to=3u
meas tran source_held_a avg source_a from=2.8u to=3u
meas tran sink_peak_a max sink_a from=5u to=7u
meas tran sink_held_a avg sink_a from=6.8u to=7u
let balance_ua = balance_a * 1e6
let source_peak_ua = source_peak_a * 1e6
let source_held_ua = source_held_a * 1e6
let sink_peak_ua = sink_peak_a * 1e6
let sink_held_ua = sink_held_a * 1e6
let source_to_idle = source_peak_ua / $idle_ua
let sink_to_idle = sink_peak_ua / $idle_ua
echo "balance_ua = $&balance_ua"
echo "source_peak_ua = $&source_peak_ua"
echo "source_held_ua = $&source_held_ua"
echo "sink_peak_ua = $&sink_peak_ua"
echo "sink_held_ua = $&sink_held_ua"
echo "source_to_idle = $&source_to_idle"
echo "sink_to_idle = $&sink_to_idle"
.endc
.end
