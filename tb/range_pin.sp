* range_pin: DC sweep of RANGE from VSS to VDD, closed loop at 5 uA of photocurrent

.include ../spice/bolmon_core.spice
.include ../build/netlist/bolmon_bias.spice
.include ../build/netlist/bolmon_biasdist.spice

* SENSE joined to INN as in bolmon
xcore vdd 0 ref in sense sense out rng vbp vbpc vbn vbnc bolmon_core
xbias vdd 0 iref bolmon_bias
xdist vdd 0 iref vbp vbpc vbn vbnc bolmon_biasdist
vsup vdd 0 {vdd}

vref refsrc 0 0.4
rref refsrc ref 1k

* RANGE as a fraction of the supply, through its source resistance
vlevel level 0 0
erng rngsrc 0 level 0 {vdd}
rrng rngsrc rng 1k

* full scale of the 160 kOhm range, a quarter of the 40 kOhm range's
ipd in 0 5u
cpd in 0 5p
rpd in 0 50meg

* sampling capacitor and the wire to it
xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

.option klu

.control
save v(out) v(rng) i(vsup) @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]
dc vlevel 0 1 0.0025
let iref_ua = 1e6*abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[id])
let iref_lo = vecmin(iref_ua)
let iref_hi = vecmax(iref_ua)
echo "iref_ua = $&iref_lo"
if iref_lo < 2.5 or iref_hi > 10
  echo "Error: the bias is not running"
end

* a gate is fully on where OUT is within 1 mV of its level with RANGE at the rail
let last = length(v(out)) - 1
let out_low = v(out)[0]
let out_high = v(out)[last]
let from_low = abs(v(out) - out_low)
let from_high = abs(v(out) - out_high)
meas dc range_vil_v find v(rng) when from_low=1m cross=1
meas dc range_vih_v find v(rng) when from_high=1m cross=last
let from_middle = v(out) - (out_low + out_high)/2
meas dc range_vth_v find v(rng) when from_middle=0 cross=1

* both inverters conduct while RANGE sits between the rails
let idd_ua = -1e6*i(vsup)
let idd_rail_ua = idd_ua[0]
let idd_peak_ua = vecmax(idd_ua)
echo "idd_rail_ua = $&idd_rail_ua"
echo "idd_peak_ua = $&idd_peak_ua"
.endc
.end
