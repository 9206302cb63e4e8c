* ota_fd: fully differential PMOS-input folded cascode with NMOS common-source outputs
.subckt ota_fd VDD VSS INP INN OUTP OUTN VCMC VBN VBNC VBP VBPC

* tail, 20 uA
XMP0 TAIL VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u
* two VBP units

* input pair, n-well on the common source
XMP1 FN INN TAIL TAIL sg13_lv_pmos w=40u l=1u ng=8 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMP2 FP INP TAIL TAIL sg13_lv_pmos w=40u l=1u ng=8 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* near weak inversion; the tail keeps about 0.2 V at ss_cold with the inputs at 0.39 V

* folding sinks, a fixed 3 uA and seven VCMC units
XMN3 FN VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4 FP VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* about 0.6 of the top source at every corner, so with the pair off and VCMC low each X node
* rises and both outputs leave VDD
XMN3A FN VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3B FN VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3C FN VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3D FN VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3E FN VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3F FN VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3G FN VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4A FP VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4B FP VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4C FP VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4D FP VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4E FP VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4F FP VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4G FP VCMC VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* copies of the common-mode block's diode unit; narrow units keep VCMC's pole near 40 MHz,
* three times the common-mode crossover

* NMOS cascodes
XMN5 XN VBNC FN VSS sg13_lv_nmos w=6u l=2u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XMN6 XP VBNC FP VSS sg13_lv_nmos w=6u l=2u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u

* cascoded top sources, 5 uA a side
XMP7 PN VBP VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP8 PP VBP VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* half VBP unit
XMP9 XN VBPC PN VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP10 XP VBPC PP VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u

* output stages
XMN11 OUTN XN VSS VSS sg13_lv_nmos w=4u l=0.18u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMN12 OUTP XP VSS VSS sg13_lv_nmos w=4u l=0.18u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
XMP13 OUTN VBP VDD VDD sg13_lv_pmos w=30u l=1u ng=6 as=5.1p ad=5.1p ps=31.36u pd=31.36u
XMP14 OUTP VBP VDD VDD sg13_lv_pmos w=30u l=1u ng=6 as=5.1p ad=5.1p ps=31.36u pd=31.36u
* six VBP units, about 70 uA at tt: side A sources 25 uA at full scale on the 10 kOhm range

* Miller compensation, one a side, as in the single-ended OTA
XRZN XN CZN VSS rppd w=1u l=40u
XRZP XP CZP VSS rppd w=1u l=40u
XCCN CZN OUTN cap_cmim w=26u l=26u
XCCP CZP OUTP cap_cmim w=26u l=26u
.ends ota_fd
