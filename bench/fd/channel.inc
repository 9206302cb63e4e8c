* differential channel with its bench surroundings; the deck adds Vdd, Vrange and Iph
.include circuit/risefalltia_fd.spice
.include bench/fd/wiring.inc
Xdut vdd 0 inp inn vref iref range outp outn risefalltia_fd

* references
Iref vdd iref 10u
Rref vdd iref 10meg
Vvref vref_source 0 0.39
Rvref vref_source vref 1k

* range pin, 1 kOhm source
Rrange range_source range 1k

* photodiode on INP, dark photodiode on INN
Cpd inp 0 2.5p
Ileak inp 0 1n
Cpdn inn 0 2.5p
Ileakn inn 0 1n

* each load returned to its own output's mid-scale level
Rloadp outp midp 10k
Cloadp outp midp 5p
Vmidp midp 0 0.7
Rloadn outn midn 10k
Cloadn outn midn 5p
Vmidn midn 0 0.7
