* The blocks of circuit/risefalltia_fd.spice placed one by one, with the nets split where a deck
* puts a probe: each OTA output from its feedback network and the common-mode sense (fb_p, fb_n),
* and each buffer's supply pin (vdd_bufp, vdd_bufn). tests/test_fd_blocks.py holds it to the top.
Xbias vdd 0 iref vbn vbnc vbp vbpc ibufp ibufn bias_fd
Xota vdd 0 inn inp ota_outp ota_outn vcmc vbn vbnc vbp vbpc ota_fd
Xcmfb vdd 0 fb_p fb_n vref vcmc vbn vbp cmfb
XfbA vdd 0 fb_p inp sensep range feedback
XfbB vdd 0 fb_n inn sensen range feedback
XbufP vdd_bufp 0 sensep outp ibufp buffer_lean
XbufN vdd_bufn 0 sensen outn ibufn buffer_lean

* wiring, as in bench/fd/wiring.inc
XW1 ota_outp 0 cparasitic c=30f
XW2 ota_outn 0 cparasitic c=30f
XW3 outp 0 cparasitic c=30f
XW4 outn 0 cparasitic c=30f
XW5 vref 0 cparasitic c=10f
