model_feedback: resistor, capacitor, force gate and node capacitances of each range for the model fit
.include setup.inc
Vdd vdd 0 {vdd}
Xfb vdd 0 ota_out in sense range feedback
Vrange range 0 0

* a 1 pF load shows the sense gate's resistance
Csense sense 0 1p

* OTA output at mid-scale, IN held at VREF
Vota ota_out 0 dc 0.425 ac 0
Vin in 0 dc 0.3 ac 0

.control
set num_threads=1

* 100 kOhm range
op
let high_v = v(vdd)
set high = "$&high_v"
write feedback_op_100k.raw v(ota_out) v(xfb.f100) v(xfb.f10) i(vin)
alter @vota[acmag] = 1
ac dec 10 1k 100meg
write feedback_force_100k.raw v(ota_out) v(xfb.f100) v(xfb.f10) v(sense) i(vin) i(vota)
alter @vota[acmag] = 0
alter @vin[acmag] = 1
ac dec 10 1k 100meg
write feedback_in_100k.raw v(in) i(vin) i(vota)
alter @vin[acmag] = 0

* 10 kOhm range
alter vrange dc = $high
op
write feedback_op_10k.raw v(ota_out) v(xfb.f100) v(xfb.f10) i(vin)
alter @vota[acmag] = 1
ac dec 10 1k 100meg
write feedback_force_10k.raw v(ota_out) v(xfb.f100) v(xfb.f10) v(sense) i(vin) i(vota)
alter @vota[acmag] = 0
alter @vin[acmag] = 1
ac dec 10 1k 100meg
write feedback_in_10k.raw v(in) i(vin) i(vota)
.endc
.end
