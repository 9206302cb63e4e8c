block_feedback: range resistance and capacitance, force gate resistance, sense path loss
Vdd vdd 0 {vdd}
Vrange range_source 0 0
Rrange range_source range 1k
Xfb vdd 0 ota_out in sense range feedback

* OTA output through 100 Ohm, and IN held by a source as the loop's virtual ground
Vforce drive 0 dc 0.3 ac 1
Rforce drive ota_out 100
Vin in 0 dc 0.3

* the buffer as SENSE load, with its bias and its own load at mid-scale
I1 vdd iref 10u
R1 vdd iref 10meg
Xbias vdd 0 iref vbn vbnc vbp vbpc ibuf bias
Xbuf vdd 0 sense out ibuf ota_out buffer
Rload out mid 10k
Cload out mid 5p
Vmid mid 0 0.7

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

* 100 kOhm range, OTA_OUT at 0.3 V, at 1 kHz, 10 kHz, 100 kHz and 1 MHz
ac dec 1 1k 1meg
let i_gate = -i(vforce)
let z_through = v(ota_out) / i(vin)
let y_string = i(vin) / v(xfb.f100)
let z_gate = (v(ota_out) - v(xfb.f100)) / i_gate
let sense = v(sense) / v(xfb.f100)
let r_100k_kohm = real(z_through[0]) / 1k
let r_string_100k_kohm = 1 / real(y_string[0]) / 1k
let c_100k_pf = imag(y_string[3]) / (2 * pi * 1meg) * 1e12
let gate_100k_0v3_kohm = real(z_gate[0]) / 1k
let sense_100k_db = -db(sense[3])
let sense_100k_deg = -cph(sense[3]) * 180 / pi
echo "r_100k_kohm = $&r_100k_kohm"
echo "r_string_100k_kohm = $&r_string_100k_kohm"
echo "c_100k_pf = $&c_100k_pf"
echo "gate_100k_0v3_kohm = $&gate_100k_0v3_kohm"
echo "sense_100k_db = $&sense_100k_db"
echo "sense_100k_deg = $&sense_100k_deg"

* 100 kOhm range, OTA_OUT at 0.6 V
alter vforce dc = 0.6
ac dec 1 1k 1meg
let z_gate = (v(ota_out) - v(xfb.f100)) / -i(vforce)
let gate_100k_0v6_kohm = real(z_gate[0]) / 1k
echo "gate_100k_0v6_kohm = $&gate_100k_0v6_kohm"

* 10 kOhm range, OTA_OUT at 0.3 V
alter vrange dc = $high
alter vforce dc = 0.3
ac dec 1 1k 1meg
let i_gate = -i(vforce)
let z_through = v(ota_out) / i(vin)
let y_string = i(vin) / v(xfb.f10)
let z_gate = (v(ota_out) - v(xfb.f10)) / i_gate
let sense = v(sense) / v(xfb.f10)
let r_10k_kohm = real(z_through[0]) / 1k
let r_string_10k_kohm = 1 / real(y_string[0]) / 1k
let c_10k_pf = imag(y_string[3]) / (2 * pi * 1meg) * 1e12
let gate_10k_0v3_kohm = real(z_gate[0]) / 1k
let sense_10k_db = -db(sense[3])
let sense_10k_deg = -cph(sense[3]) * 180 / pi
echo "r_10k_kohm = $&r_10k_kohm"
echo "r_string_10k_kohm = $&r_string_10k_kohm"
echo "c_10k_pf = $&c_10k_pf"
echo "gate_10k_0v3_kohm = $&gate_10k_0v3_kohm"
echo "sense_10k_db = $&sense_10k_db"
echo "sense_10k_deg = $&sense_10k_deg"

* 10 kOhm range, OTA_OUT at 0.6 V
alter vforce dc = 0.6
ac dec 1 1k 1meg
let z_gate = (v(ota_out) - v(xfb.f10)) / -i(vforce)
let gate_10k_0v6_kohm = real(z_gate[0]) / 1k
echo "gate_10k_0v6_kohm = $&gate_10k_0v6_kohm"
.endc
.end
