* risefalltia_fd: fully differential dual-range transimpedance channel
.subckt risefalltia_fd VDD VSS INP INN VREF IREF RANGE OUTP OUTN
Xbias VDD VSS IREF VBN VBNC VBP VBPC IBUFP IBUFN bias_fd

* OTA_OUTP falls as INP rises, so both feedback paths are negative
Xota VDD VSS INN INP OTA_OUTP OTA_OUTN VCMC VBN VBNC VBP VBPC ota_fd
Xcmfb VDD VSS OTA_OUTP OTA_OUTN VREF VCMC VBN VBP cmfb

* one feedback network a side, one RANGE pin
XfbA VDD VSS OTA_OUTP INP SENSEP RANGE feedback
XfbB VDD VSS OTA_OUTN INN SENSEN RANGE feedback

XbufP VDD VSS SENSEP OUTP IBUFP buffer_lean
XbufN VDD VSS SENSEN OUTN IBUFN buffer_lean
.ends risefalltia_fd
