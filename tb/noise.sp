* noise: output noise of the 160 kOhm range at mid-scale, from .noise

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

ipd in 0 dc 2.5u ac 1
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

noise v(out) ipd dec 40 1k 1meg
setplot noise1
wrdata noise_density.txt onoise_spectrum
setplot noise2
let out_uv = 1e6*onoise_total
echo "out_uv = $&out_uv"
.endc
.end
