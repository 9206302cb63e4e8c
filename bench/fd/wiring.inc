* Estimated wiring between the blocks, as in the single-ended channel's bench/wiring.inc. The
* model's decks leave this file out with the channel.
XW1 xdut.ota_outp 0 cparasitic c=30f
XW2 xdut.ota_outn 0 cparasitic c=30f
XW3 outp 0 cparasitic c=30f
XW4 outn 0 cparasitic c=30f
XW5 vref 0 cparasitic c=10f
