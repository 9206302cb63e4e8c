psrr: supply rejection of the differential output at dark, mid-scale and full scale on both ranges
.include bench/fd/channel.inc
Vdd vdd 0 dc {vdd} ac 1
Vrange range_source 0 0
Iph inp 0 dc 1.25e-6

* a second bias_fd with its two buffers alone, inputs held at the channel's full-scale sense levels
Ilone vdd lone_iref 10u
Rlone vdd lone_iref 10meg
Xlonebias vdd 0 lone_iref lone_vbn lone_vbnc lone_vbp lone_vbpc lone_ibufp lone_ibufn bias_fd
XloneP vdd 0 lone_inp lone_outp lone_ibufp buffer_lean
XloneN vdd 0 lone_inn lone_outn lone_ibufn buffer_lean
Vlonep lone_sourcep 0 dc 0.515
Rlonep lone_sourcep lone_inp 1k
Vlonen lone_sourcen 0 dc 0.265
Rlonen lone_sourcen lone_inn 1k
Rlonepload lone_outp midp 10k
Clonepload lone_outp midp 5p
Rlonenload lone_outn midn 10k
Clonenload lone_outn midn 5p

.control
set num_threads=1
save outp outn vdd xdut.sensep xdut.sensen lone_outp lone_outn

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

* the lone buffers' inputs at SENSEP and SENSEN, full scale on the 10 kOhm range
alter vrange dc = $high
alter iph dc = 25e-6
op
let top_v = v(xdut.sensep)
let bottom_v = v(xdut.sensen)
alter vlonep dc = $&top_v
alter vlonen dc = $&bottom_v
echo "lone buffer inputs: top $&top_v V, bottom $&bottom_v V"

* 100 kHz and 10 MHz (points 0 and 2) at every level; the rows take the lowest rejection
set worst_100k = 1000
set worst_10k = 1000
set worst_10meg = 1000
foreach pin 0 $high
  alter vrange dc = $pin
  if $pin = 0
    set levels = ( 0 1.25e-6 2.5e-6 )
  else
    set levels = ( 0 12.5e-6 25e-6 )
  end
  foreach iph_a $levels
    alter iph dc = $iph_a
    ac dec 1 100k 10meg
    let out_db = -db(v(outp) - v(outn))
    let sense_db = -db(v(xdut.sensep) - v(xdut.sensen))
    let outp_db = -db(v(outp))
    let outn_db = -db(v(outn))
    let low_db = out_db[0]
    let high_db = out_db[2]
    let sense_low_db = sense_db[0]
    let outp_low_db = outp_db[0]
    let outn_low_db = outn_db[0]
    echo "range pin $pin V, Iph $iph_a A: OUTP-OUTN $&low_db dB at 100 kHz, $&high_db dB at 10 MHz; SENSEP-SENSEN $&sense_low_db dB, OUTP $&outp_low_db dB, OUTN $&outn_low_db dB at 100 kHz"
    if $pin = 0
      if low_db < $worst_100k
        set worst_100k = "$&low_db"
      end
    else
      if low_db < $worst_10k
        set worst_10k = "$&low_db"
      end
    end
    if high_db < $worst_10meg
      set worst_10meg = "$&high_db"
    end
  end
end
echo "psrr_100k_db = $worst_100k"
echo "psrr_10k_db = $worst_10k"
set worst_100khz = $worst_100k
if $worst_10k < $worst_100k
  set worst_100khz = $worst_10k
end
echo "psrr_100khz_db = $worst_100khz"
echo "psrr_10mhz_db = $worst_10meg"

* each lone buffer's own supply gain at its full-scale level
alter vrange dc = $high
alter iph dc = 25e-6
ac dec 1 100k 10meg
let gain_p = v(lone_outp)
let gain_n = v(lone_outn)
let top_db = db(gain_p[0])
let bottom_db = db(gain_n[0])
let top_10meg_db = db(gain_p[2])
let bottom_10meg_db = db(gain_n[2])
echo "supply gain, buffer at its top: $&top_db dB at 100 kHz, $&top_10meg_db dB at 10 MHz"
echo "supply gain, buffer at its bottom: $&bottom_db dB at 100 kHz, $&bottom_10meg_db dB at 10 MHz"
let worse_db = top_db
if bottom_db > top_db
  let worse_db = bottom_db
end
let spread = mag(gain_p[2] - gain_n[2])
let channel_top_db = db(v(outp)[0] - v(xdut.sensep)[0])
let channel_bottom_db = db(v(outn)[0] - v(xdut.sensen)[0])
echo "in the channel at 100 kHz: OUTP - SENSEP $&channel_top_db dB, OUTN - SENSEN $&channel_bottom_db dB"
echo "buffer_gain_100khz_db = $&worse_db"
echo "buffer_gain_difference_10mhz = $&spread"
.endc
.end
