* cell, extracted by Magic
.subckt cell VDD VSS A Y
M0 Y A VSS VSS sg13_lv_nmos ad=0.11p pd=1.1u as=0.23p ps=2.3u w=3u l=0.3u
.ends cell
