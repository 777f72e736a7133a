* powerup: time from the end of a cold 1 us supply ramp until OUT settles, photodiode lit at half scale throughout

.include ../spice/bolmon_core.spice
.include ../build/netlist/bolmon_bias.spice
.include ../build/netlist/bolmon_biasdist.spice

.param range_sel=0
.param ifs={5u + 15u*range_sel}

* SENSE joined to INN as in bolmon
xcore vdd 0 ref in sense sense out rng vbp vbpc vbn vbnc bolmon_core
xbias vdd 0 iref bolmon_bias
xdist vdd 0 iref vbp vbpc vbn vbnc bolmon_biasdist
vsup vdd 0 pwl(0 0 1u {vdd})

* REF and RANGE come up with the supply
vref refsrc 0 pwl(0 0 1u 0.4)
rref refsrc ref 1k
vrng rngsrc 0 pwl(0 0 1u {range_sel*vdd})
rrng rngsrc rng 1k

ipd in 0 {ifs/2}
cpd in 0 5p
rpd in 0 50meg

* sampling capacitor and the wire to it
xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

.control
save v(out) @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]

* every node starts at 0 V
tran 10n 150u 0 20n uic
meas tran iref_a find @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id] at=148u
let iref_ua = 1e6*abs(iref_a)
echo "iref_ua = $&iref_ua"
if iref_ua < 2.5 or iref_ua > 10
  echo "Error: the bias is not running"
end

* settled is within 0.1 % of full scale (0.8 mV) of OUT's final level; the drift over the last 20 us shows
* that the final level is final
meas tran out_final find v(out) at=148u
meas tran out_before find v(out) at=128u
let drift_mv = 1e3*(out_final - out_before)
echo "drift_mv = $&drift_mv"
let error = abs(v(out) - out_final)
meas tran t_settled when error=0.8m cross=last
let powerup_us = 1e6*(t_settled - 1u)
echo "powerup_us = $&powerup_us"
.endc
.end
