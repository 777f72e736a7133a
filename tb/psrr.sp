* psrr: rejection of the supply at OUT, mid-scale photocurrent, sampling capacitor attached

.include ../spice/bolmon_core.spice
.include ../build/netlist/bolmon_bias.spice
.include ../build/netlist/bolmon_biasdist.spice

.param range_sel=0
.param ifs={5u + 15u*range_sel}

* SENSE joined to INN as in bolmon
xcore vdd 0 ref in sense sense out rng vbp vbpc vbn vbnc bolmon_core
xbias vdd 0 iref bolmon_bias
xdist vdd 0 iref vbp vbpc vbn vbnc bolmon_biasdist
vsup vdd 0 dc {vdd} ac 1

vref refsrc 0 0.4
rref refsrc ref 1k
vrng rngsrc 0 {range_sel*vdd}
rrng rngsrc rng 1k

* photodiode at mid-scale
ipd in 0 {ifs/2}
cpd in 0 5p
rpd in 0 50meg

* sampling capacitor and the wire to it
xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

.control
op
let iref_ua = 1e6*abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[id])
echo "iref_ua = $&iref_ua"
if iref_ua < 2.5 or iref_ua > 10
  echo "Error: the bias is not running"
end

* the supply is the only AC source, so OUT reads the gain from VDD
ac dec 20 10 100meg
let psrr_db = -db(v(out))
meas ac psrr_1k_db find psrr_db at=1k
meas ac psrr_100k_db find psrr_db at=100k
meas ac psrr_1m_db find psrr_db at=1meg

let out_re = real(v(out))
let out_im = imag(v(out))
wrdata psrr.txt out_re out_im
.endc
.end
