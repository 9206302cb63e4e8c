model_buffer: buffer gain, response, supply gain at three levels, output resistance and slew currents for the model fit
.include setup.inc

* full_level: SENSE at full scale with this corner's feedback resistors, from the feedback run
.include levels.inc
Vdd vdd 0 dc {vdd} ac 0
I1 vdd iref 10u
R1 vdd iref 10meg
Xbias vdd 0 iref vbn vbnc vbp vbpc ibuf bias
Vbufsupply vdd vddbuf dc 0
Xbuf vddbuf 0 sense out ibuf force buffer

* input through 1 kOhm, 250 mV steps with 1 ns edges. FORCE follows the source through an ideal
* copy, as OTA_OUT in the channel, so that i(vbase) is the input's current alone.
Eforce force fac drive 0 1
Vfac fac 0 dc 0 ac 0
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

* FORCE alone, the rise boost's path
alter @vfac[acmag] = 1
ac dec 20 1k 1g
write buffer_force.raw v(force) v(out)
alter @vfac[acmag] = 0

* supply to output at mid-scale, full scale and dark
alter @vdd[acmag] = 1
ac dec 20 100 1g
write buffer_supply_mid.raw v(out) v(vdd)
let level = full_level
set level_text = "$&level"
alter vbase dc = $level_text
ac dec 20 100 1g
write buffer_supply_full.raw v(out) v(vdd)
alter vbase dc = 0.3
ac dec 20 100 1g
write buffer_supply_dark.raw v(out) v(vdd)
alter vbase dc = 0.425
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
