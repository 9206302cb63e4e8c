* bias_fd: wide-swing cascode references from a 10 uA input, two buffer outputs
.subckt bias_fd VDD VSS IREF VBN VBNC VBP VBPC IBUFP IBUFN

* reference, low-voltage cascode
XRC IREF VBN VSS rppd w=0.5u l=38u
* 20 kOhm carries IREF, so the pin sits 0.2 V above VBN and serves as VBNC
XRJ IREF VBNC VSS rppd w=2u l=2u
* carries no current; joins the two pins
XMN0 n0 VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* unit sink; long L for output resistance
XMNC0 VBN VBNC n0 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* unit cascode, same density as every NMOS cascode

* VBP branch, 10 uA
XMN1 n1 VBN VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC1 VBP VBNC n1 VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC1 VBP VBPC p1 VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* PMOS unit cascode
XMP1 p1 VBP VDD VDD sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
* PMOS unit diode through its cascode

* VBPC about VSG + 0.15 V below VDD, 3 uA
XMP3 pc2 pc2 VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* half unit diode: VSG equals the VBP unit's
XRPC pc2 VBPC VSS rppd w=0.5u l=76u
* 40 kOhm
XMN3 VBPC VBN VSS VSS sg13_lv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* VBPC sits near 0.29 V at ss_cold, too low for a cascode, so long L holds the current

* IBUFP and IBUFN, 5 uA to each buffer_lean
XMP4 p4 VBP VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMPC4 IBUFP VBPC p4 VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMP5 p5 VBP VDD VDD sg13_lv_pmos w=2.5u l=1u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMPC5 IBUFN VBPC p5 VDD sg13_lv_pmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
* half units, the VBPC diode's size; the two buffers idle at a third of the single-ended one

* bias line bypass, each to its own reference rail
XCBN VBN VSS cap_cmim w=10u l=10u
XCBNC VBNC VSS cap_cmim w=10u l=10u
XCBP VDD VBP cap_cmim w=10u l=10u
XCBPC VDD VBPC cap_cmim w=10u l=10u
.ends bias_fd
