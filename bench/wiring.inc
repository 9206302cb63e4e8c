* Estimated wiring between the blocks, which the models configuration simulates apart. The drawn
* top's flat extraction carries its own, so in the channel configuration these add margin. The
* model's decks leave this file out with the channel.
XW1 xdut.ota_out 0 cparasitic c=30f
XW2 out 0 cparasitic c=30f
XW3 vref 0 cparasitic c=10f
