step: full-scale photocurrent steps with 1 ns edges, overshoot at OUT and at SENSE
.include bench/channel.inc
Vdd vdd 0 {vdd}
Vrange range_source 0 0
Iph in 0 pulse(0 2.5e-6 1e-6 1e-9 1e-9 2e-6 10e-6)

.control
set num_threads=1
save out vdd xdut.sense

* load return at the dark level plus 125 mV
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
let high_v = v(vdd)
set high = "$&high_v"

* each range: step up at 1 us, down at 3 us
set pins = ( 0 $high )
set currents = ( 2.5e-6 25e-6 )
set index = 1
foreach range 100k 10k
  set pin = $pins[$index]
  set full_a = $currents[$index]
  alter vrange dc = $pin
  alter @iph[pulse] = [ 0 $full_a 1e-6 1e-9 1e-9 2e-6 10e-6 ]
  tran 1n 5u 0 4n
  meas tran out_dark find v(out) at=0.95u
  meas tran out_peak max v(out) from=1u to=3u
  meas tran out_full find v(out) at=2.95u
  meas tran out_low min v(out) from=3u to=5u
  meas tran sense_dark find v(xdut.sense) at=0.95u
  meas tran sense_peak max v(xdut.sense) from=1u to=3u
  meas tran sense_full find v(xdut.sense) at=2.95u
  let overshoot = 100 * (out_peak - out_full) / (out_full - out_dark)
  let undershoot = 100 * (out_dark - out_low) / (out_full - out_dark)
  let sense_overshoot = 100 * (sense_peak - sense_full) / (sense_full - sense_dark)
  echo "overshoot_pct_$range = $&overshoot"
  echo "undershoot_pct_$range = $&undershoot"
  echo "sense_overshoot_pct_$range = $&sense_overshoot"
  let next = $index + 1
  set index = "$&next"
end
.endc
.end
