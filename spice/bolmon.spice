* bolmon: core, bias cell and bias distribution

.include bolmon_core.spice

.subckt bolmon VDD VSS IN REF OUT RANGE
* SENSE and INN are joined here, so a bench on the core alone can break the loop between them
xcore VDD VSS REF IN SENSE SENSE OUT RANGE vbp vbpc vbn vbnc bolmon_core
xbias VDD VSS iref bolmon_bias
xdist VDD VSS iref vbp vbpc vbn vbnc bolmon_biasdist

.ends bolmon
