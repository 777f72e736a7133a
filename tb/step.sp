* step: settling after a full-scale photocurrent step, up and down

.include ../spice/bolmon.spice

.param range_sel=0
.param ifs={5u + 15u*range_sel}

xdut vdd 0 in ref out rng bolmon
vsup vdd 0 {vdd}

vref refsrc 0 0.4
rref refsrc ref 1k
vrng rngsrc 0 {range_sel*vdd}
rrng rngsrc rng 1k

* photocurrent follows the stimulus node, 10 ns edges at 1 us and 6 us
vstim stim 0 pwl(0 0 1u 0 1.01u 1 6u 1 6.01u 0)
gpd in 0 stim 0 {ifs}
cpd in 0 5p
rpd in 0 50meg

xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

.control
op
let iref_ua = 1e6*abs(@m.xdut.xbias.xm5.msky130_fd_pr__pfet_01v8[id])
echo "iref_ua = $&iref_ua"
if iref_ua < 2.5 or iref_ua > 10
  echo "Error: the bias is not running"
end

* bounded step, so that the 0.8 mV band is resolved
tran 2n 11u 0 5n
wrdata step.txt v(stim) v(out)
.endc
.end
