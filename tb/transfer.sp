* transfer: DC sweep of the photocurrent in both ranges, one mismatch sample

.include ../spice/bolmon_core.spice
.include ../build/netlist/bolmon_bias.spice
.include ../build/netlist/bolmon_biasdist.spice

.param range_sel=0
.param ifs={5u + 15u*range_sel}

* SENSE joined to INN as in bolmon
xcore vdd 0 ref in sense sense out rng vbp vbpc vbn vbnc bolmon_core
xbias vdd 0 iref bolmon_bias
xdist vdd 0 iref vbp vbpc vbn vbnc bolmon_biasdist
vsup vdd 0 {vdd}

* reference and range pin through their source resistance
vref refsrc 0 0.4
rref refsrc ref 1k
vrng rngsrc 0 {range_sel*vdd}
rrng rngsrc rng 1k

* photodiode: current drawn out of IN, its capacitance and shunt
ipd in 0 0
cpd in 0 5p
rpd in 0 50meg

* sampling capacitor and the wire to it
xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

* every point of the sweep needs gmin stepping, and KLU keeps that fast on the extraction with resistance
.option klu

.control
save v(out) v(in) v(ref) @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]

* 32 equal steps to full scale in each range
dc ipd 0 5u 0.15625u
wrdata transfer_r0.txt v(out) v(in) v(ref) @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]
alterparam range_sel=1
reset
dc ipd 0 20u 0.625u
wrdata transfer_r1.txt v(out) v(in) v(ref) @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]
.endc
.end
