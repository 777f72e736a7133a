* bolmon_core: amplifier and feedback network, the part that is drawn

.subckt bolmon_core VDD VSS REF IN SENSE INN OUT RANGE VBP VBPC VBN VBNC
xota VDD VSS REF INN OUT VBP VBPC VBN VBNC bolmon_ota
xfb VDD VSS OUT IN SENSE RANGE bolmon_fbnet
.ends bolmon_core
