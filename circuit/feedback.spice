* feedback: two transimpedance ranges with force and sense gates
.subckt feedback VDD VSS OTA_OUT IN SENSE RANGE

* range decode; RANGE low selects 100 kOhm
XIN1 RANGEB RANGE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP1 RANGEB RANGE VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* static pin, so minimum inverters
XIN2 RANGEI RANGEB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIP2 RANGEI RANGEB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* second stage drives the gates, so the pin sees one inverter

* 100 kOhm force gate, 2.5 uA full scale
XF1N OTA_OUT RANGEB F100 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XF1P OTA_OUT RANGEI F100 VDD sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* under 10 kOhm at ss, 25 mV drop at full scale

* 100 kOhm sense gate, no current
XS1N SENSE RANGEB F100 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS1P SENSE RANGEI F100 VDD sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
* pole with the buffer gate above 100 MHz

* 10 kOhm force gate, 25 uA full scale
XF2N OTA_OUT RANGEI F10 VSS sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
XF2P OTA_OUT RANGEB F10 VDD sg13_lv_pmos w=32u l=1u ng=8 as=5.44p ad=5.44p ps=37.4u pd=37.4u
* L=1u for the low long-channel threshold; 1.6 kOhm at ss_cold, 0.6 V

* 10 kOhm sense gate, no current
XS2N SENSE RANGEI F10 VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2P SENSE RANGEB F10 VDD sg13_lv_pmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u

* R100, 20 units of 5 kOhm
XR1A F100 r1a VSS rppd w=1u l=19.2u
XR1B r1a r1b VSS rppd w=1u l=19.2u
XR1C r1b r1c VSS rppd w=1u l=19.2u
XR1D r1c r1d VSS rppd w=1u l=19.2u
XR1E r1d r1e VSS rppd w=1u l=19.2u
XR1F r1e r1f VSS rppd w=1u l=19.2u
XR1G r1f r1g VSS rppd w=1u l=19.2u
XR1H r1g r1h VSS rppd w=1u l=19.2u
XR1I r1h r1i VSS rppd w=1u l=19.2u
XR1J r1i r1j VSS rppd w=1u l=19.2u
XR1K r1j r1k VSS rppd w=1u l=19.2u
XR1L r1k r1l VSS rppd w=1u l=19.2u
XR1M r1l r1m VSS rppd w=1u l=19.2u
XR1N r1m r1n VSS rppd w=1u l=19.2u
XR1O r1n r1o VSS rppd w=1u l=19.2u
XR1P r1o r1p VSS rppd w=1u l=19.2u
XR1Q r1p r1q VSS rppd w=1u l=19.2u
XR1R r1q r1r VSS rppd w=1u l=19.2u
XR1S r1r r1s VSS rppd w=1u l=19.2u
XR1T r1s IN VSS rppd w=1u l=19.2u
* separate instances, so each unit draws its own mismatch

* R10, 2 units of the same resistor
XR2A F10 r2a VSS rppd w=1u l=19.2u
XR2B r2a IN VSS rppd w=1u l=19.2u

* C100 1.0 pF, C10 2.5 pF
XC1 F100 IN cap_cmim w=26u l=26u
XC2 F10 IN cap_cmim w=40.9u l=40.9u
* C10 puts the 10 kOhm noise-gain corner below the loop's 13 MHz crossover at ff_hot and holds
* the full-scale pulse's overshoot there to about 4% at SENSE
.ends feedback
