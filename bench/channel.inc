* channel with its bench surroundings; the deck adds Vdd, Vrange and Iph
.include circuit/risefalltia.spice
.include bench/wiring.inc
Xdut vdd 0 in vref iref range out risefalltia

* references
Iref vdd iref 10u
Rref vdd iref 10meg
Vvref vref_source 0 0.3
Rvref vref_source vref 1k

* range pin, 1 kOhm source
Rrange range_source range 1k

* photodiode
Cpd in 0 2.5p
Ileak in 0 1n

* load, returned to mid-scale
Rload out mid 10k
Cload out mid 5p
Vmid mid 0 0.7
