pair: two single-ended channels, one on the photodiode and one on a dark photodiode, outputs subtracted
.include circuit/risefalltia.spice
Xlit vdd 0 in vref iref range out risefalltia
Xdark vdd 0 indark vrefdark irefdark range outdark risefalltia
Vdd vdd 0 dc {vdd} ac 1
Vrange range_source 0 0
Rrange range_source range 1k
Iph in 0 0

* references, one set a channel
Iref vdd iref 10u
Rref vdd iref 10meg
Irefdark vdd irefdark 10u
Rrefdark vdd irefdark 10meg
Vvref vref_source 0 0.3
Rvref vref_source vref 1k
Rvrefdark vref_source vrefdark 1k

* photodiode and its dark twin
Cpd in 0 2.5p
Ileak in 0 1n
Cpddark indark 0 2.5p
Ileakdark indark 0 1n

* loads, each returned to its own output's mid-scale level
Rload out mid 10k
Cload out mid 5p
Vmid mid 0 0.7
Rloaddark outdark middark 10k
Cloaddark outdark middark 5p
Vmiddark middark 0 0.7

* estimated wiring, as bench/wiring.inc gives one channel
XW1 xlit.ota_out 0 cparasitic c=30f
XW2 out 0 cparasitic c=30f
XW3 vref 0 cparasitic c=10f
XW4 xdark.ota_out 0 cparasitic c=30f
XW5 outdark 0 cparasitic c=30f
XW6 vrefdark 0 cparasitic c=10f

.control
set num_threads=1
set frequencies = ( 100k 1meg 3meg 10meg )

* dark power of both channels from a transient
tran 10n 20u
meas tran idd avg i(vdd) from=15u to=20u
meas tran vdd_v avg v(vdd) from=15u to=20u
let power_uw = -idd * vdd_v * 1e6
echo "power_uw = $&power_uw"

* the dark channel's output never leaves its dark level
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
let dark_v = v(outdark)
alter vmiddark dc = $&dark_v
op
let mid_v = v(out) + 0.125
alter vmid dc = $&mid_v
let dark_v = v(outdark)
alter vmiddark dc = $&dark_v
let high_v = v(vdd)
set high = "$&high_v"

foreach range 100k 10k
  if $range = 100k
    alter vrange dc = 0
    set levels = ( 0 1.25e-6 2.5e-6 )
  else
    alter vrange dc = $high
    set levels = ( 0 12.5e-6 25e-6 )
  end
  foreach iph_a $levels
    alter iph dc = $iph_a
    foreach frequency $frequencies
      ac lin 1 $frequency $frequency
      let rejection = -db(v(out) - v(outdark))
      echo "rejection $range $iph_a $frequency = $&rejection"
    end
  end
end
.endc
.end
