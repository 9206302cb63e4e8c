* cmfb: common-mode sense of the OTA outputs and error amplifier
.subckt cmfb VDD VSS OUTP OUTN VREF VCMC VBN VBP

* mean of the force nodes, 200 kOhm a side
XRP1 OUTP rp1 VSS rppd w=0.5u l=76u
XRP2 rp1 rp2 VSS rppd w=0.5u l=76u
XRP3 rp2 rp3 VSS rppd w=0.5u l=76u
XRP4 rp3 rp4 VSS rppd w=0.5u l=76u
XRP5 rp4 MEAN VSS rppd w=0.5u l=76u
XRN1 OUTN rn1 VSS rppd w=0.5u l=76u
XRN2 rn1 rn2 VSS rppd w=0.5u l=76u
XRN3 rn2 rn3 VSS rppd w=0.5u l=76u
XRN4 rn3 rn4 VSS rppd w=0.5u l=76u
XRN5 rn4 MEAN VSS rppd w=0.5u l=76u
XCP OUTP MEAN cap_cmim w=15.4u l=15.4u
XCN OUTN MEAN cap_cmim w=15.4u l=15.4u
* 350 fF each, four times the error pair's gate, so the mean follows the outputs past the
* crossover; a 10 mV VREF step overshoots 3.3% at most at tt, against 4.9% with 200 fF

* error pair, 8 uA tail
XMT1 SA VBP VDD VDD sg13_lv_pmos w=1.58u l=1u ng=1 as=0.54p ad=0.54p ps=3.84u pd=3.84u
XMT2 SA VBP VDD VDD sg13_lv_pmos w=1.58u l=1u ng=1 as=0.54p ad=0.54p ps=3.84u pd=3.84u
* 3.5 times half this tail is the VCMC share of a folding sink with the OTA pair centred; the
* width is trimmed to centre the output mean between ss_cold and ff_hot
XMA VCMC MEAN SA SA sg13_lv_pmos w=15u l=1u ng=3 as=2.55p ad=2.55p ps=16.36u pd=16.36u
XMB DB VREF SA SA sg13_lv_pmos w=15u l=1u ng=3 as=2.55p ad=2.55p ps=16.36u pd=16.36u
* the OTA pair's current density, so SA follows the OTA's tail node and both tails keep their
* ratio and their room at ss_cold

* VCMC diode and its twin, two OTA sink units each; the sinks copy this diode, so VBN is unused
XRS VCMC DD VSS rppd w=0.5u l=76u
XMD1 DD VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMD2 DD VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRSB DB DBD VSS rppd w=0.5u l=76u
XMDB1 DBD DB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDB2 DBD DB VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 40 kOhm drops each diode's drain to the level of the OTA folding nodes, so the OTA's seven
* units a side copy two diode units at 3.5 without channel-length modulation between them
.ends cmfb
