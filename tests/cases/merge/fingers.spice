* cell, extracted by Magic
.subckt cell VDD VSS A B Y
X0 Y A VSS VSS sg13_lv_nmos ad=0.11p pd=1.1u as=0.23p ps=2.3u w=3u l=0.3u pre_layout=0
X1 Y A VSS VSS sg13_lv_nmos ad=0.13p pd=1.3u as=0.29p ps=2.9u w=3u l=0.5u pre_layout=0
X2 VSS A Y VSS sg13_lv_nmos ad=0.37p pd=3.7u as=0.41p ps=4.1u w=3u l=0.3u pre_layout=0
X3 Y A VSS VSS sg13_lv_nmos ad=0.17p pd=1.7u as=0.19p ps=1.9u w=2u l=0.3u pre_layout=0
X4 Y B VSS VSS sg13_lv_nmos ad=0.31p pd=3.1u as=0.43p ps=4.3u w=3u l=0.3u pre_layout=0
X5 Y A VSS VSS sg13_lv_nmos ad=0.53p pd=5.3u as=0.67p ps=6.7u w=3u l=0.3u pre_layout=0
X6 Y A VSS VSS sg13_lv_nmos ad=0.47p pd=4.7u as=0.59p ps=5.9u w=2u l=0.3u pre_layout=0
X7 Y B VDD VDD sg13_lv_pmos ad=0.5p pd=3u as=0 ps=0 w=1u l=0.3u pre_layout=0
X8 Y n1 VSS rppd l=9.625u w=0.5u b=0
X9 A B cap_cmim l=27u w=27u
Cw0 A Y 1.7456e-16
Cw1 Y VSS 2.5e-15
Cw2 n1 VSS 3.843e-17
Rfloat0 n1 0 1e15
.ends cell
