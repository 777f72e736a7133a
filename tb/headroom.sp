* headroom: the input pair's tail at the bottom of the supply, zero and full-scale input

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
vrng rngsrc 0 0
rrng rngsrc rng 1k

ipd in 0 0
cpd in 0 5p
rpd in 0 50meg

* sampling capacitor and the wire to it
xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

.control
save v(vdd) v(xcore.xota.cs) @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]
dc ipd 0 5u 5u
let iref_ua = 1e6*abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[id])
let tail = v(vdd) - v(xcore.xota.cs)
meas dc tail_vds min tail
let iref_lo = vecmin(iref_ua)
let iref_hi = vecmax(iref_ua)
echo "iref_ua = $&iref_lo"
if iref_lo < 2.5 or iref_hi > 10
  echo "Error: the bias is not running"
end
.endc
.end
