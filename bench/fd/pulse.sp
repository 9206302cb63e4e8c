pulse: full-scale photocurrent pulses with 1 ns edges on both ranges
.include bench/fd/channel.inc
Vdd vdd 0 {vdd}
Vrange range_source 0 0
Iph inp 0 dc 1.25e-6 pulse(0 2.5e-6 1e-6 1e-9 1e-9 2e-6 10e-6)

.control
set num_threads=1
save outp outn xdut.sensep xdut.sensen vdd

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

* each range: up at 1 us, down at 3 us, record to 5 us
set pins = ( 0 $high )
set currents = ( 2.5e-6 25e-6 )
set index = 1
foreach range 100k 10k
  set pin = $pins[$index]
  set full_a = $currents[$index]
  alter vrange dc = $pin
  alter @iph[pulse] = [ 0 $full_a 1e-6 1e-9 1e-9 2e-6 10e-6 ]
  tran 0.5n 5u 0 2n
  let out_diff = v(outp) - v(outn)
  let sense_diff = v(xdut.sensep) - v(xdut.sensen)
  write pulse_{$range}.raw out_diff sense_diff
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
