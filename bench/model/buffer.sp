model_buffer: buffer gain, response, supply gain, output resistance and slew currents for the model fit
.include setup.inc
Vdd vdd 0 dc {vdd} ac 0
I1 vdd iref 10u
R1 vdd iref 10meg
Xbias vdd 0 iref vbn vbnc vbp vbpc ibuf bias
Vbufsupply vdd vddbuf dc 0
Xbuf vddbuf 0 sense out ibuf buffer

* input through 1 kOhm, 250 mV steps with 1 ns edges
Vbase drive0 0 dc 0.425 ac 0
Vstep drive drive0 dc 0 pwl(0 0 0.5u 0 0.501u 0.25 1.5u 0.25 1.501u 0)
Rin drive sense 1k

* load returned to mid-scale, and the top's wire
Rload out mid 10k
Cload out mid 5p
Vmid mid 0 dc 0.6
XW2 out 0 cparasitic c=30f
Iprobe 0 out dc 0 ac 0

.control
set num_threads=1

* load return at the output's mid-scale level
op
let mid_v = v(out)
alter vmid dc = $&mid_v
op
write buffer_op.raw v(sense) v(out) i(vbufsupply)

* pin to pin
alter @vbase[acmag] = 1
ac dec 20 1k 1g
write buffer_gain.raw v(sense) v(out) i(vbase)
alter @vbase[acmag] = 0

* supply to output
alter @vdd[acmag] = 1
ac dec 20 100 1g
write buffer_supply.raw v(out) v(vdd)
alter @vdd[acmag] = 0

* output impedance with the load
alter @iprobe[acmag] = 1
ac lin 1 1k 1k
write buffer_output.raw v(out)
alter @iprobe[acmag] = 0

* steps from dark to full scale and back
alter vbase dc = 0.3
tran 0.5n 2.5u 0 4n
write buffer_step.raw v(out) v(sense)
.endc
.end
