* risefalltia: dual-range transimpedance channel with class-AB output buffer
.subckt risefalltia VDD VSS IN VREF IREF RANGE OUT
Xbias VDD VSS IREF VBN VBNC VBP VBPC IBUF bias
Xota VDD VSS VREF IN OTA_OUT VBN VBNC VBP VBPC ota
Xfb VDD VSS OTA_OUT IN SENSE RANGE feedback
Xbuf VDD VSS SENSE OUT IBUF OTA_OUT buffer

.ends risefalltia
