* buffer: class-AB flipped voltage follower with a level-shifted PMOS pull-up
.subckt buffer VDD VSS IN OUT IBIAS FORCE

* input follower
XM2 x IN OUT OUT sg13_lv_pmos w=80u l=0.5u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u
* 13 uA keeps VSG near 0.44 V at ss_cold, so M4 keeps room at full scale

* pull-down, current-limited
XML OUT vl d1 VSS sg13_lv_nmos w=60u l=3u ng=120 as=11.55p ad=11.4p ps=107.2u pd=105.6u
* 120 copies of MD: the limit follows M4's full drive and sets the fall
XM1 d1 x VSS VSS sg13_lv_nmos w=24u l=0.3u ng=8 as=5.46p ad=4.56p ps=33.64u pd=27.04u
* 8 unit fingers hold x low enough for M2 at ff_hot in the dark

* level shifter
XM3 VDD x y VSS sg13_lv_nmos w=162u l=0.3u ng=54 as=31.68p ad=30.78p ps=189.1u pd=182.5u
* 54 unit fingers at 6 uA against 8 in M1 put y near 0.23 V at tt
XMS2 y nb VSS VSS sg13_lv_nmos w=9.6u l=2u ng=12 as=2.064p ad=1.824p ps=16.36u pd=14.16u
* Ib2, 12 mirror fingers, 6 uA

* pull-up
XM4 OUT y VDD VDD sg13_lv_pmos w=3.4u l=0.3u ng=1 as=1.156p ad=1.156p ps=7.48u pd=7.48u
* sets the rise at full drive, 14 V/us at ss_cold; idle about 135 uA at tt

* limiter reference, M4 at full drive
XMR1 r1 VSS VDD VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR2 r2 VSS r1 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR3 r3 VSS r2 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR4 r4 VSS r3 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR5 r5 VSS r4 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMR6 vl VSS r5 VDD sg13_lv_pmos w=0.3u l=0.3u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* six in series at M4's length, about 4.6 uA at tt; the stack runs in triode, which flattens
* the limit over temperature
XMD vl vl VSS VSS sg13_lv_nmos w=0.5u l=3u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* one limiter unit

* bias mirrors from IBIAS, 0.8 um / 2 um fingers
XMBC nb IBIAS n0 VSS sg13_lv_nmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u
XMB n0 nb VSS VSS sg13_lv_nmos w=9.6u l=2u ng=12 as=2.064p ad=1.824p ps=16.36u pd=14.16u
* 12 fingers carry IBIAS less the boost bias; long fingers for matching, since Ib1 and
* Ib2 set the bias of M2 and M3
XRB1 IBIAS rb1 VSS rppd w=0.5u l=9.625u
XRB2 rb1 rb2 VSS rppd w=0.5u l=9.625u
XRB3 rb2 rb3 VSS rppd w=0.5u l=9.625u
XRB4 rb3 nb VSS rppd w=0.5u l=9.625u
* 20 kOhm lifts the cascode gates 0.2 V above nb
XMS1C x IBIAS n1 VSS sg13_lv_nmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
XMS1 n1 nb VSS VSS sg13_lv_nmos w=20.8u l=2u ng=26 as=4.192p ad=3.952p ps=32.88u pd=30.68u
* Ib1, 26 fingers, 13 uA. M4 sources this current at full scale, so less of it leaves M4 room
* at ss_cold.

* rise boost
XMSB x g VSS VSS sg13_lv_nmos w=36u l=0.3u ng=12 as=7.74p ad=6.84p ps=47.16u pd=40.56u
* nearly off in the dark (0.02 to 1.4 uA); a rising step turns it on and pulls x down
* fast, so the rise is set by M4 and not by Ib1 against the Miller capacitor
XMSR g nb VSS VSS sg13_lv_nmos w=9.6u l=2u ng=12 as=2.064p ad=1.824p ps=16.36u pd=14.16u
* 12 mirror fingers through RBT and MRT hold g 0.13 to 0.21 V below nb
XRBT nb rt1 VSS rppd w=0.5u l=36u
XMRT rt1 VDD g VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 18.75 kOhm and a triode NMOS of about 15 kOhm; with CBT about 30 ns, so the boost has
* let go of x when OUT arrives. The NMOS, gated by VDD, raises the gate's rest at the high
* supply, where the fall, set by M4's full drive, is fastest.
XCBT FORCE g cap_cmim w=23u l=23u
* 0.8 pF couples 0.2 V of a 250 mV step. Fed from FORCE, the OTA's output: IN comes
* through the sense gate alone, which must carry no current

* compensation at x
XRC1 x rc1 VSS rppd w=2u l=15u
XRC2 rc1 c VSS rppd w=2u l=15u
* 3.9 kOhm keeps the zero above the loop's crossover
XCC c OUT cap_cmim w=28.5u l=28.5u
* 1.2 pF Miller capacitor; 1.1 pF let a 10 mV step overshoot 21.7% at ss 85 C with bcs passives
.ends buffer
