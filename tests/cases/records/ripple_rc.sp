divider from the supply, generates ripple_rc.raw for the supply rejection tests
* OUT/VDD = 1e-3 (1 + jf / 1 MHz) below 100 MHz: 60 dB at low frequency, 59.957 dB at 100 kHz and
* 39.957 dB at 10 MHz. The pole of R1 || R2 with C1 lies near 1 GHz.
Vdd vdd 0 dc 1.2 ac 1
R1 vdd out 999k
C1 vdd out 0.15932p
R2 out 0 1k
.control
set num_threads=1
ac dec 20 10k 10meg
write ripple_rc.raw v(out) v(vdd)
.endc
.end
