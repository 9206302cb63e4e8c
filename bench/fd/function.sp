function: starts from a supply ramp, a slow supply sweep and both OTA outputs at VDD, each followed by steps on both ranges and a range change
.include bench/fd/channel.inc
.param ramp=2u start=10u hold=0
Vdd vdd 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vrange range_source 0 dc 0 pwl(0 0 {start+15u} 0 {start+15.01u} {vdd})
Iph inp 0 dc 1.25e-6 pwl(0 0 {start} 0 {start+10n} 1.25u {start+5u} 1.25u {start+5.01u} 2.5u
+ {start+10u} 2.5u {start+10.01u} 0 {start+20u} 0 {start+20.01u} 12.5u {start+25u} 12.5u
+ {start+25.01u} 25u {start+30u} 25u)

* both OTA outputs pulled to VDD through 10 Ohm while hold is 1, let go from 4 us over 100 ns
Vhold hold 0 dc 0 pwl(0 {hold} 4u {hold} 4.1u 0)
Bholdp vdd xdut.ota_outp i = v(hold) * (v(vdd) - v(xdut.ota_outp)) / 10
Bholdn vdd xdut.ota_outn i = v(hold) * (v(vdd) - v(xdut.ota_outn)) / 10

.control
set num_threads=1

* loads returned to each output's own mid-scale level, found at the full supply
op
let mid_p = v(outp)
let mid_n = v(outn)
alter vmidp dc = $&mid_p
alter vmidn dc = $&mid_n
op
let mid_p = v(outp)
let mid_n = v(outn)
set mid_p_v = "$&mid_p"
set mid_n_v = "$&mid_n"

* each start, then the steps from its own start time; uic starts every node at zero, because the
* operating point would take the supply's DC value, not the ramp's start
set names = ( ramp sweep held )
set ramps = ( 2e-6 200e-6 2e-6 )
set starts = ( 10e-6 210e-6 10e-6 )
set holds = ( 0 0 1 )
set steps = ( 10e-9 50e-9 10e-9 )
set worst = 0
set index = 1
foreach name $names
  alterparam ramp = $ramps[$index]
  alterparam start = $starts[$index]
  alterparam hold = $holds[$index]
  reset
  alter vmidp dc = $mid_p_v
  alter vmidn dc = $mid_n_v
  save outp outn xdut.ota_outp xdut.ota_outn vdd
  let stop = $starts[$index] + 30e-6
  tran 10n $&stop 0 $steps[$index] uic
  let begin = $starts[$index]
  let out_diff = v(outp) - v(outn)
  let out_common = (v(outp) + v(outn)) / 2
  let ota_common = (v(xdut.ota_outp) + v(xdut.ota_outn)) / 2

  * settled levels over the last microsecond of each step; a marker that no meas replaced gives
  * an error of 100% or more
  let marker = 1e3
  let levels = vector(6)
  set level = 0
  foreach offset 0 5e-6 10e-6 20e-6 25e-6 30e-6
    let level_end = begin + $offset
    let level_begin = level_end - 1e-6
    let settled = marker
    meas tran settled avg out_diff from=$&level_begin to=$&level_end
    let levels[$level] = settled
    let next_level = $level + 1
    set level = "$&next_level"
  end
  let common_end = begin
  let common_begin = begin - 1e-6
  let out_common_dark = marker
  let ota_common_dark = marker
  meas tran out_common_dark avg out_common from=$&common_begin to=$&common_end
  meas tran ota_common_dark avg ota_common from=$&common_begin to=$&common_end

  * error of each step against its nominal differential transimpedance
  let err = vector(4)
  let err[0] = (levels[1] - levels[0]) / 0.125 - 1
  let err[1] = (levels[2] - levels[0]) / 0.25 - 1
  let err[2] = (levels[4] - levels[3]) / 0.125 - 1
  let err[3] = (levels[5] - levels[3]) / 0.25 - 1
  let start_error = 100 * vecmax(abs(err))

  * a hold that did not take would pass as a second ramp start
  if $holds[$index] = 1
    let held_v = 0
    let held_supply_v = 1e3
    meas tran held_v avg ota_common from=3e-6 to=4e-6
    meas tran held_supply_v avg v(vdd) from=3e-6 to=4e-6
    let held_gap = held_supply_v - held_v
    echo "OTA outputs held $&held_gap V below VDD before the release"
    if held_gap gt 0.05
      echo "the OTA outputs were not held at VDD"
      let start_error = 1000
    end
  end
  echo "start from $name: steps $&levels V, errors $&err"
  echo "out_common_v = $&out_common_dark"
  echo "ota_common_v = $&ota_common_dark"
  if start_error gt $worst
    set worst = "$&start_error"
  end
  let next = $index + 1
  set index = "$&next"
end
echo "gain_error_pct = $worst"
.endc
.end
