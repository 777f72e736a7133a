* startup: cold supply ramps of 1 us and 1 ms, idle current, then half scale in the 160 kOhm range

.include ../spice/bolmon_core.spice
.include ../build/netlist/bolmon_bias.spice
.include ../build/netlist/bolmon_biasdist.spice

.param ramp=1u
.param t_on={ramp + 40u}

* SENSE joined to INN as in bolmon
xcore vdd 0 ref in sense sense out rng vbp vbpc vbn vbnc bolmon_core
xbias vdd 0 iref bolmon_bias
xdist vdd 0 iref vbp vbpc vbn vbnc bolmon_biasdist
vsup vdd 0 pwl(0 0 {ramp} {vdd})

* REF and RANGE come up with the supply
vref refsrc 0 pwl(0 0 {ramp} 0.4)
rref refsrc ref 1k
vrng rngsrc 0 0
rrng rngsrc rng 1k

* half-scale photocurrent 40 us after the ramp
ipd in 0 pwl(0 0 {t_on} 0 {t_on + 10n} 2.5u)
cpd in 0 5p
rpd in 0 50meg

* sampling capacitor and the wire to it
xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

.control
save v(out) i(vsup) @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]

* every node starts at 0 V
tran 10n 70u 0 20n uic
meas tran idd_a avg i(vsup) from=30u to=40u
meas tran out_v find v(out) at=68u
meas tran iref_a find @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id] at=68u
let idd_ua = -1e6*idd_a
let iref_ua = 1e6*abs(iref_a)
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
if iref_ua < 2.5 or iref_ua > 10
  echo "Error: the bias is not running after the 1 us ramp"
end

alterparam ramp=1m
reset
save v(out) i(vsup) @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]
tran 100n 1.07m 0 1u uic
meas tran idd_a avg i(vsup) from=1.03m to=1.04m
meas tran out_v find v(out) at=1.068m
meas tran iref_a find @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id] at=1.068m
let idd_ua = -1e6*idd_a
let iref_ua = 1e6*abs(iref_a)
echo "idd_ua = $&idd_ua"
echo "iref_ua = $&iref_ua"
if iref_ua < 2.5 or iref_ua > 10
  echo "Error: the bias is not running after the 1 ms ramp"
end
.endc
.end
