* cell, extracted by Magic
.subckt cell VDD VSS A Y
X0 Y A VSS VSS sg13_lv_nmos ad=0.11p pd=1.1u ps=2.3u w=3u l=0.3u pre_layout=0
.ends cell
