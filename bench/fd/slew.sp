slew: two buffer_lean cells, opposite 125 mV steps into 10 kOhm || 5 pF each
Vsupply vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg
Xbias vdd 0 iref vbn vbnc vbp vbpc ibufp ibufn bias_fd
XbufP vdd 0 sensep outp ibufp buffer_lean
XbufN vdd 0 sensen outn ibufn buffer_lean

* inputs through 1 kOhm, 1 ns edges, from the dark level
Vbasep drivep0 0 dc 0.39
Vstepp drivep drivep0 dc 0 pulse(0 0.125 0.5u 1n 1n 1u 10u)
Rinp drivep sensep 1k
Vbasen driven0 0 dc 0.39
Vstepn driven driven0 dc 0 pulse(0 -0.125 0.5u 1n 1n 1u 10u)
Rinn driven sensen 1k

* each load returned to its own output's mid-scale level
Rloadp outp retp 10k
Cloadp outp retp 5p
Vretp retp 0 dc 0.8
Rloadn outn retn 10k
Cloadn outn retn 5p
Vretn retn 0 dc 0.8

.control
set num_threads=1
save outp outn

* mid-scale: SENSEP 62.5 mV above dark, SENSEN 62.5 mV below
alter vbasep dc = 0.4525
alter vbasen dc = 0.3275
op
let mid_p = v(outp)
let mid_n = v(outn)
alter vretp dc = $&mid_p
alter vretn dc = $&mid_n
op
let mid_p = v(outp)
let mid_n = v(outn)
alter vretp dc = $&mid_p
alter vretn dc = $&mid_n

* rising first, from dark
alter vbasep dc = 0.39
alter vbasen dc = 0.39
tran 0.5n 2.5u 0 4n
write slew_rise_first.raw v(outp) v(outn)

* falling first, from full scale
alter vbasep dc = 0.515
alter vbasen dc = 0.265
alter @vstepp[pulse] = [ 0 -0.125 0.5u 1n 1n 1u 10u ]
alter @vstepn[pulse] = [ 0 0.125 0.5u 1n 1n 1u 10u ]
tran 0.5n 2.5u 0 4n
write slew_fall_first.raw v(outp) v(outn)
.endc
.end
