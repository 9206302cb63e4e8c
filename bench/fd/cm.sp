cm: sense-node mean against VREF and the outputs' common level at every level and range; buffer window at full scale
.include bench/fd/channel.inc
Vdd vdd 0 {vdd}
Vrange range_source 0 0
Iph inp 0 dc 1.25e-6

.control
set num_threads=1
save outp outn vdd vref xdut.ota_outp xdut.ota_outn xdut.sensep xdut.sensen xdut.xfba.f100 xdut.xfba.f10 xdut.xbufn.x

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

* Both sense nodes sit half of side A's force-gate drop below VREF, so the row takes what is left
set worst_mean = -1000
set worst_top = 1000
set worst_bottom = 1000
foreach pin 0 $high
  alter vrange dc = $pin
  if $pin = 0
    set levels = ( 0 1.25e-6 2.5e-6 )
  else
    set levels = ( 0 12.5e-6 25e-6 )
  end
  foreach iph_a $levels
    alter iph dc = $iph_a
    op
    if $pin = 0
      let force_v = v(xdut.xfba.f100)
    else
      let force_v = v(xdut.xfba.f10)
    end
    let drop_mv = 1000 * (v(xdut.ota_outp) - force_v)
    let mean_mv = 1000 * ((v(xdut.sensep) + v(xdut.sensen)) / 2 - v(vref))
    let beyond_mv = abs(mean_mv) - drop_mv / 2
    let ota_common_v = (v(xdut.ota_outp) + v(xdut.ota_outn)) / 2
    let out_common_v = (v(outp) + v(outn)) / 2
    let sensep_v = v(xdut.sensep)
    let sensen_v = v(xdut.sensen)
    echo "range pin $pin V, Iph $iph_a A: SENSEP $&sensep_v V, SENSEN $&sensen_v V, mean $&mean_mv mV from VREF, force gate $&drop_mv mV, OTA common $&ota_common_v V"
    echo "out_common_v = $&out_common_v"
    if beyond_mv gt $worst_mean
      set worst_mean = "$&beyond_mv"
    end
  end

  * the window at full scale, where OUTP is at its top and OUTN at its bottom
  let top_v = v(vdd) - v(outp)
  let bottom_v = v(outn) - v(xdut.xbufn.x)
  echo "range pin $pin V, full scale: VDD - OUTP $&top_v V, OUTN - X $&bottom_v V"
  if top_v lt $worst_top
    set worst_top = "$&top_v"
  end
  if bottom_v lt $worst_bottom
    set worst_bottom = "$&bottom_v"
  end
end
echo "sense_mean_mv = $worst_mean"
echo "window_top_v = $worst_top"
echo "window_bottom_v = $worst_bottom"
.endc
.end
