stability: differential and common-mode loop gain at dark, mid-scale and full scale on both ranges; VREF step; buffer 10 mV steps
* Blocks are placed one by one so that a probe sits between the OTA and each feedback network.
.include bench/fd/blocks.inc

* nets joined where no probe sits
Vbufp vdd vdd_bufp 0
Vbufn vdd vdd_bufn 0

* Middlebrook probes at both OTA outputs: Vprobe for voltage, Iprobe for current injection. The
* common-mode sense is on the feedback side, so the probes break the common-mode loop as well.
Vprobep fb_p ota_outp dc 0 ac 1
Iprobep 0 fb_p dc 0 ac 0
Vproben fb_n ota_outn dc 0 ac 1
Iproben 0 fb_n dc 0 ac 0

* supply, references, range
Vdd vdd 0 {vdd}
Iref vdd iref 10u
Rref vdd iref 10meg
Vvref vref_source 0 dc 0.39 pwl(0 0.39 0.5u 0.39 0.501u 0.40 2u 0.40 2.001u 0.39)
Rvref vref_source vref 1k
Vrange range_source 0 0
Rrange range_source range 1k

* photodiodes and loads
Cpd inp 0 2.5p
Ileak inp 0 1n
Iph inp 0 dc 1.25e-6
Cpdn inn 0 2.5p
Ileakn inn 0 1n
Rloadp outp midp 10k
Cloadp outp midp 5p
Vmidp midp 0 0.7
Rloadn outn midn 10k
Cloadn outn midn 5p
Vmidn midn 0 0.7

* two more buffers with their own bias_fd for the 10 mV steps: one at dark and its top, one at dark
* and its bottom
Istep vdd step_iref 10u
Rstep vdd step_iref 10meg
Xstepbias vdd 0 step_iref step_vbn step_vbnc step_vbp step_vbpc step_ibufp step_ibufn bias_fd
XstepP vdd 0 step_inp step_outp step_ibufp buffer_lean
XstepN vdd 0 step_inn step_outn step_ibufn buffer_lean
Vstepp step_sourcep 0 pwl(0 0.39 0.5u 0.39 0.501u 0.40 1u 0.40 1.001u 0.39
+ 1.5u 0.39 1.501u 0.515 2u 0.515 2.001u 0.505 2.5u 0.505 2.501u 0.515 3u 0.515)
Rstepp step_sourcep step_inp 1k
Vstepn step_sourcen 0 pwl(0 0.39 0.5u 0.39 0.501u 0.40 1u 0.40 1.001u 0.39
+ 1.5u 0.39 1.501u 0.265 2u 0.265 2.001u 0.275 2.5u 0.275 2.501u 0.265 3u 0.265)
Rstepn step_sourcen step_inn 1k
Rsteploadp step_outp midp 10k
Csteploadp step_outp midp 5p
Rsteploadn step_outn midn 10k
Csteploadn step_outn midn 5p

.control
set num_threads=1
save outp outn vdd ota_outp ota_outn fb_p fb_n i(vprobep) i(vproben)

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

* Tv from the voltage run, Ti from the current run, T = (Tv Ti - 1)/(Tv + Ti + 2), each taken on
* the difference (probes in antiphase) or the sum (in phase) of the two sides
set pm100 = 1000
set pm10 = 1000
set pmcm = 1000
set cm_pin = 0
set cm_iph = 0
set failed = 0
foreach pin 0 $high
  alter vrange dc = $pin
  if $pin = 0
    set levels = ( 0 1.25e-6 2.5e-6 )
  else
    set levels = ( 0 12.5e-6 25e-6 )
  end
  foreach iph_a $levels
    alter iph dc = $iph_a
    foreach phase 180 0
      alter @vprobep[acmag] = 1
      alter @vproben[acmag] = 1
      alter @vproben[acphase] = $phase
      alter @iprobep[acmag] = 0
      alter @iproben[acmag] = 0
      ac dec 40 1k 1g
      if $phase = 180
        let tv = -(v(ota_outp) - v(ota_outn)) / (v(fb_p) - v(fb_n))
      else
        let tv = -(v(ota_outp) + v(ota_outn)) / (v(fb_p) + v(fb_n))
      end
      set vrun = $curplot
      alter @vprobep[acmag] = 0
      alter @vproben[acmag] = 0
      alter @iprobep[acmag] = 1
      alter @iproben[acmag] = 1
      alter @iproben[acphase] = $phase
      ac dec 40 1k 1g
      if $phase = 180
        let i_forward = (i(vproben) - i(vprobep)) / 2
      else
        let i_forward = -(i(vprobep) + i(vproben)) / 2
      end
      let ti = -i_forward / (i_forward + 1)
      let loop = ({$vrun}.tv * ti - 1) / ({$vrun}.tv + ti + 2)
      let loop_db = db(loop)
      let loop_deg = cph(loop) * 180 / pi

      * A crossover that meas cannot find leaves the marker, never an earlier run's value. A
      * missing vector makes meas return zero, so only a positive frequency counts.
      let f_cross = -1
      meas ac f_cross when loop_db = 0
      if f_cross le 0
        echo "range pin $pin V, Iph $iph_a A, probes at $phase deg: no crossover found"
        set failed = 1
      else
        meas ac phase_cross find loop_deg at=f_cross
        let pm = 180 + phase_cross
        let fc_mhz = f_cross / 1e6
        echo "range pin $pin V, Iph $iph_a A, probes at $phase deg: crossover $&fc_mhz MHz, margin $&pm deg"
        if $phase = 0
          if pm < $pmcm
            set pmcm = "$&pm"
            set cm_pin = $pin
            set cm_iph = $iph_a
          end
        else
          if $pin = 0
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
    end
  end
end
if $failed = 0
  echo "pm_100k_deg = $pm100"
  echo "pm_10k_deg = $pm10"
  echo "pm_cm_deg = $pmcm"
end

* 10 mV VREF step at the level of the lowest common-mode margin, and the buffer steps
alter vrange dc = $cm_pin
alter iph dc = $cm_iph
echo "VREF step at range pin $cm_pin V, Iph $cm_iph A"
save ota_outp ota_outn step_outp step_outn
tran 1n 3.5u 0 4n
let ota_common = (v(ota_outp) + v(ota_outn)) / 2
write stability_steps.raw ota_common v(step_outp) v(step_outn)
.endc
.end
