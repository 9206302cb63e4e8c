pulse: full-scale photocurrent pulses with 1 ns edges on both ranges
.include bench/channel.inc
Vdd vdd 0 {vdd}
Vrange range_source 0 0
Iph in 0 pulse(0 2.5e-6 1e-6 1e-9 1e-9 2e-6 10e-6)

.control
set num_threads=1
save out xdut.sense vdd

* load return at the dark level plus 125 mV
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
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
  write pulse_{$range}.raw v(out) v(xdut.sense)
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
