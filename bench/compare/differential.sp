differential: supply rejection of the fully differential channel at four frequencies, and its dark power
.include bench/fd/channel.inc
Vdd vdd 0 dc {vdd} ac 1
Vrange range_source 0 0
Iph inp 0 0

.control
set num_threads=1
set frequencies = ( 100k 1meg 3meg 10meg )

* dark power from a transient
tran 10n 20u
meas tran idd avg i(vdd) from=15u to=20u
meas tran vdd_v avg v(vdd) from=15u to=20u
let power_uw = -idd * vdd_v * 1e6
echo "power_uw = $&power_uw"

* each load returned to its output's mid-scale level
alter iph dc = 1.25e-6
op
let midp_v = v(outp)
let midn_v = v(outn)
alter vmidp dc = $&midp_v
alter vmidn dc = $&midn_v
op
let midp_v = v(outp)
let midn_v = v(outn)
alter vmidp dc = $&midp_v
alter vmidn dc = $&midn_v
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
      let rejection = -db(v(outp) - v(outn))
      echo "rejection $range $iph_a $frequency = $&rejection"
    end
  end
end
.endc
.end
