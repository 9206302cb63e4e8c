* cell, extracted by the project
.subckt cell VDD VSS A Y
X0 Y A VSS VSS sg13_lv_nmos w=3u l=0.3u ng=1 as=0.23p ad=0.11p ps=2.3u pd=1.1u pre_layout=0
.ends cell
