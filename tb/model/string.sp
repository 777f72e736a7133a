* model_string: the closed loop at DC over the range, for the string's resistance, the force gate and the offset

.include ../../spice/bolmon_core.spice
.include ../../build/netlist/bolmon_bias.spice
.include ../../build/netlist/bolmon_biasdist.spice

.param range_sel=0
.param ifs={5u + 15u*range_sel}
.csparam full={ifs}
.csparam eighth={ifs/8}

xcore vdd 0 ref in sense sense out rng vbp vbpc vbn vbnc bolmon_core
xbias vdd 0 iref bolmon_bias
xdist vdd 0 iref vbp vbpc vbn vbnc bolmon_biasdist
vsup vdd 0 {vdd}

vref refsrc 0 0.4
rref refsrc ref 1k
vrng rngsrc 0 {range_sel*vdd}
rrng rngsrc rng 1k

ipd in 0 0
cpd in 0 5p
rpd in 0 50meg

xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

.control
op
let iref_ua = 1e6*abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[id])
echo "iref_ua = $&iref_ua"
if iref_ua < 2.5 or iref_ua > 10
  echo "Error: the bias is not running"
end

* the sweep's current is the first column
dc ipd 0 $&full $&eighth
wrdata string_dc.txt v(out) v(sense) v(in) v(ref)
.endc
.end
