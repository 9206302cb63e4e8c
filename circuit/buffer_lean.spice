* buffer_lean: class-AB flipped voltage follower at a third of the single-ended buffer's idle
.subckt buffer_lean VDD VSS IN OUT IBIAS

* input follower
XM2 x IN OUT OUT sg13_lv_pmos w=140u l=0.5u ng=14 as=29.6p ad=26.6p ps=165.9u pd=145.3u
* 10.6 uA in 14 fingers holds VSG2 near 0.41 V at ss_cold, which leaves M4 0.14 V at the top

* pull-down, current-limited
XML OUT vl d1 VSS sg13_lv_nmos w=19u l=3u ng=38 as=3.76p ad=3.61p ps=35.04u pd=33.44u
* 38 copies of MD; fewer put M1 in triode at the bottom at ff, more make the fall too fast
XM1 d1 x VSS VSS sg13_lv_nmos w=24u l=0.3u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u

* level shifter: M4's gate rests on its own mirror and follows x through CB
XMP yb yb VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one M4 finger as a diode
XMSP yb nb VSS VSS sg13_lv_nmos w=2.4u l=2u ng=3 as=0.576p ad=0.576p ps=4.64u pd=4.64u
* 3 mirror fingers, 2 uA
XRY1 yb ry1 VSS rppd w=0.5u l=150u
XRY2 ry1 ry2 VSS rppd w=0.5u l=150u
XRY3 ry2 ry3 VSS rppd w=0.5u l=150u
XRY4 ry3 y VSS rppd w=0.5u l=150u
* 316 kOhm with CB is about 0.35 us: y follows x through an edge and follows VDD below 0.5 MHz
XCB x y cap_cmim w=26u l=26u
* 1 pF, about ten times M4's gate

* pull-up
XM4 OUT y VDD VDD sg13_lv_pmos w=40u l=0.5u ng=20 as=8.2p ad=7.6p ps=52.2u pd=47.6u
* 20 fingers of XMP, 41 uA at tt and 36 to 46 uA over the corners. An NMOS follower from x
* cannot lift y above x, so it leaves M4 with 0.5 V of overdrive and in triode at the top;
* near 0.15 V of overdrive M4 stays in saturation at ss_cold's top and gives five times the
* transconductance for its current.

* limiter reference, one M4 finger at its bias
XMPL vl yb VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMD vl vl VSS VSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one limiter unit; the limit follows M4's bias, as the rise does, rather than its full drive

* bias mirrors from IBIAS, 0.8 um / 2 um fingers
XMBC nb IBIAS n0 VSS sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
XMB n0 nb VSS VSS sg13_lv_nmos w=8u l=2u ng=10 as=1.76p ad=1.52p ps=14u pd=11.8u
* 10 fingers at 0.5 uA
XRB1 IBIAS rb1 VSS rppd w=0.5u l=19.25u
XRB2 rb1 rb2 VSS rppd w=0.5u l=19.25u
XRB3 rb2 rb3 VSS rppd w=0.5u l=19.25u
XRB4 rb3 nb VSS rppd w=0.5u l=19.25u
* 40 kOhm lifts the cascode gates 0.2 V above nb at 5 uA
XMS1C x IBIAS n1 VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMS1 n1 nb VSS VSS sg13_lv_nmos w=16u l=2u ng=20 as=3.28p ad=3.04p ps=25.8u pd=23.6u
* Ib1, 20 fingers, 10.6 uA. More starves M1 at ss_cold's top, where M4 has 33 uA for Ib1,
* the load and M1.

* compensation at x
XRC1 x rc1 VSS rppd w=2u l=27u
XRC2 rc1 c VSS rppd w=2u l=27u
* 7 kOhm puts the zero near 23 MHz, under the loop's crossover
XCC c OUT cap_cmim w=27u l=27u
* 1.1 pF
.ends buffer_lean
