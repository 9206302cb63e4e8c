stability: loop gain of both ranges at dark, mid and full scale; buffer 10 mV steps
* Blocks are placed one by one so a probe can sit between ota and feedback.
Xbias vdd 0 iref vbn vbnc vbp vbpc ibuf bias
Xota vdd 0 vref in ota_out vbn vbnc vbp vbpc ota
Xfb vdd 0 fb_in in sense range feedback
Xbuf vdd 0 sense out ibuf fb_in buffer
XW1 ota_out 0 cparasitic c=30f
XW2 out 0 cparasitic c=30f

* Middlebrook probe at OTA_OUT: Vprobe for voltage, Iprobe for current injection
Vprobe fb_in ota_out dc 0 ac 1
Iprobe 0 fb_in dc 0 ac 0

* supply, references, range
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg
Vvref vref_source 0 0.3
Rvref vref_source vref 1k
Vrange range_source 0 0
Rrange range_source range 1k

* photodiode and load
Cpd in 0 2.5p
Ileak in 0 1n
Iph in 0 0
Rload out mid 10k
Cload out mid 5p
Vmid mid 0 0.7

* second buffer with its own bias for the step, FORCE before the 1 kOhm, load to its own mid-scale
Xbias2 vdd 0 iref2 vbn2 vbnc2 vbp2 vbpc2 ibuf2 bias
Iref2 vdd iref2 10u
Rref2 vdd iref2 10meg
Xbuf2 vdd 0 step_in out2 ibuf2 step_source buffer
Vstep step_source 0 pwl(0 0.30 0.5u 0.30 0.501u 0.31 1u 0.31 1.001u 0.30
+ 1.5u 0.30 1.501u 0.425 2u 0.425 2.001u 0.435 2.5u 0.435 2.501u 0.425
+ 3u 0.425 3.001u 0.55 3.5u 0.55 3.501u 0.54 4u 0.54 4.001u 0.55 4.5u 0.55)
Rstep step_source step_in 1k
Rload2 out2 mid 10k
Cload2 out2 mid 5p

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

* Tv from the voltage run, Ti from the current run, T = (Tv Ti - 1)/(Tv + Ti + 2)
set pm100 = 1000
set pm10 = 1000
foreach range_v 0 $high
  alter vrange dc = $range_v
  if $range_v = 0
    set levels = ( 0 1.25e-6 2.5e-6 )
  else
    set levels = ( 0 12.5e-6 25e-6 )
  end
  foreach iph_a $levels
    alter iph dc = $iph_a
    alter @vprobe[acmag] = 1
    alter @iprobe[acmag] = 0
    ac dec 40 1k 1g
    let tv = -v(ota_out) / v(fb_in)
    set vrun = $curplot
    alter @vprobe[acmag] = 0
    alter @iprobe[acmag] = 1
    ac dec 40 1k 1g
    let i_forward = -i(vprobe)
    let ti = -i_forward / (i_forward + 1)
    let loop = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
    let loop_db = db(loop)
    let loop_deg = cph(loop) * 180 / pi
    meas ac f_cross when loop_db = 0
    meas ac phase_cross find loop_deg at=f_cross
    let pm = 180 + phase_cross
    let fc_mhz = f_cross / 1e6
    echo "range pin $range_v V, Iph $iph_a A: crossover $&fc_mhz MHz, margin $&pm deg"
    if $range_v = 0
      if pm < $pm100
        set pm100 = "$&pm"
      end
    else
      if pm < $pm10
        set pm10 = "$&pm"
      end
    end
  end
end
echo "pm_100k_deg = $pm100"
echo "pm_10k_deg = $pm10"

* buffer steps, up and down at dark, mid-scale and full scale
tran 1n 4.5u 0 4n
let over = vector(6)
meas tran top1 max v(out2) from=0.5u to=1u
meas tran end1 avg v(out2) from=0.95u to=1u
meas tran base1 avg v(out2) from=0.45u to=0.5u
let over[0] = (top1 - end1) / (end1 - base1)
meas tran low2 min v(out2) from=1u to=1.5u
meas tran end2 avg v(out2) from=1.45u to=1.5u
let over[1] = (end2 - low2) / (end1 - end2)
meas tran top3 max v(out2) from=2u to=2.5u
meas tran end3 avg v(out2) from=2.45u to=2.5u
meas tran base3 avg v(out2) from=1.95u to=2u
let over[2] = (top3 - end3) / (end3 - base3)
meas tran low4 min v(out2) from=2.5u to=3u
meas tran end4 avg v(out2) from=2.95u to=3u
let over[3] = (end4 - low4) / (end3 - end4)
meas tran low5 min v(out2) from=3.5u to=4u
meas tran end5 avg v(out2) from=3.95u to=4u
meas tran base5 avg v(out2) from=3.45u to=3.5u
let over[4] = (end5 - low5) / (base5 - end5)
meas tran top6 max v(out2) from=4u to=4.5u
meas tran end6 avg v(out2) from=4.45u to=4.5u
let over[5] = (top6 - end6) / (end6 - end5)
let buffer_overshoot_pct = 100 * vecmax(over)
echo "buffer_overshoot_pct = $&buffer_overshoot_pct"
.endc
.end
