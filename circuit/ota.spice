* ota: PMOS-input folded cascode with an NMOS common-source output stage
.subckt ota VDD VSS INP INN OUT VBN VBNC VBP VBPC

* tail, 20 uA
XMP0 TAIL VBP VDD VDD sg13_lv_pmos w=10u l=1u ng=2 as=1.7p ad=1.7p ps=11.36u pd=11.36u
* two VBP units

* input pair, n-well on the common source
XMP1 FN INN TAIL TAIL sg13_lv_pmos w=40u l=1u ng=8 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XMP2 FP INP TAIL TAIL sg13_lv_pmos w=40u l=1u ng=8 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* near weak inversion for gm; L of 1 um lowers the threshold, so the tail keeps 0.3 V at ss_cold

* folding sinks, 15 uA each
XMN3 FN VBN VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMN4 FP VBN VSS VSS sg13_lv_nmos w=3u l=1u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 1.5 VBN units: half the tail plus 5 uA for the cascode branch

* NMOS cascodes
XMN5 DN VBNC FN VSS sg13_lv_nmos w=6u l=2u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
XMN6 X1 VBNC FP VSS sg13_lv_nmos w=6u l=2u ng=2 as=1.02p ad=1.02p ps=7.36u pd=7.36u
* DN follows VDD, so a short cascode lets supply ripple into FN and the sink; L of 2 um is worth 3 dB of rejection

* cascoded mirror, 5 uA a side
XMP7 PN DN VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP8 PP DN VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* half VBP unit, same density, so VBPC leaves it 0.2 V
XMP9 DN VBPC PN VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP10 X1 VBPC PP VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* half VBPC unit

* output stage
XMN11 OUT X1 VSS VSS sg13_lv_nmos w=4u l=0.18u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
* short L keeps VGS, and so X1, above FP plus the cascode's saturation voltage at ff_hot
XMP12 OUT VBP VDD VDD sg13_lv_pmos w=30u l=1u ng=6 as=5.1p ad=5.1p ps=31.36u pd=31.36u
* six VBP units, 66 uA: 25 uA full scale of the 10 kOhm range and the feedback charge current, with 40 uA left

* Miller compensation
XRZ X1 CZ VSS rppd w=1u l=40u
* about 10.4 kOhm, well above 1/gm of MN11 at full scale, so the zero stays in the left half plane
* the zero, near 23 MHz at ff_hot, lends phase to the 10 kOhm loop at its 13 MHz crossover
XCC CZ OUT cap_cmim w=26u l=26u
* 1.0 pF, GBW 25 MHz at tt
.ends ota
