block_ota: open-loop gain, unity-gain frequency, phase margin and supply gain of the loaded OTA
Vdd vdd 0 dc {vdd} ac 0
I1 vdd iref 10u
R1 vdd iref 10meg
Xbias vdd 0 iref vbn vbnc vbp vbpc ibuf bias
Xota vdd 0 inp inn ota_out vbn vbnc vbp vbpc ota

* VREF through 1 kOhm carries the AC drive
Vvref vref_source 0 dc 0.3 ac 1
Rvref vref_source inp 1k

* 1 GH closes the loop from IN to the inverting input at DC only, and 1 F holds that input at AC
* ground. The photocurrent still sets OTA_OUT through the selected resistor, as in the channel.
Lloop in inn 1g
Cloop inn 0 1

* feedback network, photodiode and range pin as in the channel
Xfb vdd 0 ota_out in sense range feedback
Cpd in 0 2.5p
Ileak in 0 1n
Iph in 0 0
Vrange range_source 0 0
Rrange range_source range 1k

* buffer on SENSE with its load at mid-scale
Xbuf vdd 0 sense out ibuf ota_out buffer
Rload out mid 10k
Cload out mid 5p
Vmid mid 0 0.7

* the top's wire loads
XW1 ota_out 0 cparasitic c=30f
XW2 out 0 cparasitic c=30f
XW3 inp 0 cparasitic c=10f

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

* each range in the dark and at full scale
set pins = ( 0 0 $high $high )
set currents = ( 0 2.5e-6 0 25e-6 )
set index = 1
foreach state 100k_dark 100k_full 10k_dark 10k_full
  set pin = $pins[$index]
  set iph_a = $currents[$index]
  alter vrange dc = $pin
  alter iph dc = $iph_a
  op
  let ota_out_v = v(ota_out)
  echo "ota_out_v_$state = $&ota_out_v"

  * open loop from VREF
  alter @vvref[acmag] = 1
  alter @vdd[acmag] = 0
  ac dec 20 1 1g
  let gain = v(ota_out) / (v(inp) - v(inn))
  let gain_db = db(gain)
  let phase_deg = cph(gain) * 180 / pi
  let dc_gain_db = gain_db[0]

  * The compensation zero lies below the unity-gain frequency and flattens the response above
  * about 10 MHz, so the gain-bandwidth product is read at 1 MHz, on the single-pole slope.
  meas ac gain_1meg_db_$state find gain_db at=1meg
  meas ac unity_hz_$state when gain_db = 0
  meas ac phase_unity_deg_$state find phase_deg at=unity_hz_$state
  meas ac pole2_hz_$state when phase_deg = -135
  let gbw_mhz = 10^(gain_1meg_db_$state / 20)
  let unity_mhz = unity_hz_$state / 1e6
  let pm_deg = 180 + phase_unity_deg_$state
  let pole2_to_gbw = pole2_hz_$state / 1e6 / gbw_mhz
  echo "dc_gain_db_$state = $&dc_gain_db"
  echo "gbw_mhz_$state = $&gbw_mhz"
  echo "unity_mhz_$state = $&unity_mhz"
  echo "pm_deg_$state = $&pm_deg"
  echo "pole2_to_gbw_$state = $&pole2_to_gbw"

  * supply to output, inputs at AC ground
  alter @vvref[acmag] = 0
  alter @vdd[acmag] = 1
  ac lin 1 100k 100k
  let vdd_gain_db = db(v(ota_out) / v(vdd))
  echo "vdd_gain_db_$state = $&vdd_gain_db"

  let next = $index + 1
  set index = "$&next"
end
.endc
.end
