* cell, extracted by Magic
.subckt cell VDD VSS A Y
Cw0 A Y
.ends cell
