* overload: four times full-scale photocurrent for 20 us, then back to mid-scale

.include ../spice/bolmon_core.spice
.include ../build/netlist/bolmon_bias.spice
.include ../build/netlist/bolmon_biasdist.spice

.param range_sel=0
.param sampling=1
.param ifs={5u + 15u*range_sel}

* SENSE joined to INN as in bolmon
xcore vdd 0 ref in sense sense out rng vbp vbpc vbn vbnc bolmon_core
xbias vdd 0 iref bolmon_bias
xdist vdd 0 iref vbp vbpc vbn vbnc bolmon_biasdist
vsup vdd 0 {vdd}

vref refsrc 0 0.4
rref refsrc ref 1k
vrng rngsrc 0 {range_sel*vdd}
rrng rngsrc rng 1k

* photocurrent in units of full scale, 10 ns edges at 1 us and 21 us
vstim stim 0 pwl(0 0.5 1u 0.5 1.01u 4 21u 4 21.01u 0.5)
gpd in 0 stim 0 {ifs}
cpd in 0 5p
rpd in 0 50meg

* sampling capacitor, attached (1 mOhm) or left off (1e15 Ohm), and the wire to it
rcs out cs {1m + (1 - sampling)*1e15}
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

.control
op
let iref_ua = 1e6*abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[id])
echo "iref_ua = $&iref_ua"
if iref_ua < 2.5 or iref_ua > 10
  echo "Error: the bias is not running"
end

tran 2n 36u 0 5n
meas tran out_clamp_v find v(out) at=20.9u
meas tran in_clamp_v find v(in) at=20.9u
wrdata overload.txt v(stim) v(out) v(in)
.endc
.end
