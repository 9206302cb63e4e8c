model_ota: OTA gain, supply gain, input capacitance and output limits for the model fit
.include setup.inc
Vdd vdd 0 dc {vdd} ac 0
I1 vdd iref 10u
R1 vdd iref 10meg
Vbias_supply vdd vdd_bias 0
Xbias vdd_bias 0 iref vbn vbnc vbp vbpc ibuf bias
Vota_supply vdd vdd_ota 0
Xota vdd_ota 0 inp inn ota_out vbn vbnc vbp vbpc ota

* VREF through 1 kOhm
Vvref vref_source 0 dc 0.3 ac 0
Rvref vref_source inp 1k

* 1 GH closes the loop at DC only; the inverting input is driven at AC through 1 F
Lloop in inn 1g
Cloop inn inn_drive 1
Vinn inn_drive 0 dc 0 ac 0

* feedback network, photodiode, buffer and load as in the channel, 10 kOhm range at mid-scale
Xfb vdd 0 ota_out in sense range feedback
Cpd in 0 2.5p
Ileak in 0 1n
Iph in 0 12.5u
Vrange range 0 {vdd}
Xbuf vdd 0 sense out ibuf ota_out buffer
Rload out mid 10k
Cload out mid 5p
Vmid mid 0 0.8
XW1 ota_out 0 cparasitic c=30f
XW2 out 0 cparasitic c=30f

* output limits: a second OTA overdriven each way, its output held at mid-scale
Xbias2 vdd 0 iref2 vbn2 vbnc2 vbp2 vbpc2 ibuf2 bias
I2 vdd iref2 10u
R2 vdd iref2 10meg
Xsource vdd 0 high low source_out vbn2 vbnc2 vbp2 vbpc2 ota
Xsink vdd 0 low high sink_out vbn2 vbnc2 vbp2 vbpc2 ota
Vhigh high 0 0.35
Vlow low 0 0.25
Vsource source_out 0 0.425
Vsink sink_out 0 0.425

.control
set num_threads=1

* load return at the output's mid-scale level
op
let mid_v = v(out)
alter vmid dc = $&mid_v
op
write ota_op.raw v(iref) i(vbias_supply) i(vota_supply) i(vsource) i(vsink)

* open loop from VREF
alter @vvref[acmag] = 1
ac dec 20 1 1g
write ota_gain.raw v(ota_out) v(inp) v(inn)
alter @vvref[acmag] = 0

* supply to output, inputs at AC ground
alter @vdd[acmag] = 1
ac dec 20 100 1g
write ota_supply.raw v(ota_out) v(vdd)
alter @vdd[acmag] = 0

* inverting input admittance
alter @vinn[acmag] = 1
ac lin 1 1meg 1meg
write ota_input.raw i(vinn) v(inn)
.endc
.end
