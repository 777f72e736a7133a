* ota: the amplifier on the feedback network at both ends of its load range, with the loop open at SENSE

.include ../spice/bolmon_core.spice
.include ../build/netlist/bolmon_bias.spice
.include ../build/netlist/bolmon_biasdist.spice

.param range_sel=0
.param sampling=0
.param iload=0
.param ifs={5u + 15u*range_sel}

xcore vdd 0 ref in sense inn out rng vbp vbpc vbn vbnc bolmon_core
xbias vdd 0 iref bolmon_bias
xdist vdd 0 iref vbp vbpc vbn vbnc bolmon_biasdist
vsup vdd 0 {vdd}

vref refsrc 0 0.4
rref refsrc ref 1k
vrng rngsrc 0 {range_sel*vdd}
rrng rngsrc rng 1k

* photodiode at half scale, so the string's bottom and the range gates sit at REF as in the loop
ipd in 0 {ifs/2}
cpd in 0 5p
rpd in 0 50meg

* sampling capacitor, attached (1 mOhm) or left off (1e15 Ohm), and the wire to it
rcs out cs {1m + (1 - sampling)*1e15}
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

* DC load that OUT sources besides the string's current
iload out 0 {iload}

* DC-only feedback that holds OUT at mid-scale (0.8 V); AC drives INN alone
eshift shifted 0 out 0 1
vshift shifted lowered 0.4
lfb lowered inn 1g
cfb inn drive 1k
vdrive drive 0 dc 0.4 ac 1

.option klu

.control
* light end: 160 kOhm string, sampling capacitor off
op
let iref_ua = 1e6*abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[id])
echo "iref_ua = $&iref_ua"
if iref_ua < 2.5 or iref_ua > 10
  echo "Error: the bias is not running"
end
let out_dc = v(out)
echo "out_dc = $&out_dc"
let out_error_mv = 1e3*(v(out) - v(ref) - 0.4)
echo "out_error_mv = $&out_error_mv"
ac dec 100 0.01 1g
let gain = -v(out)/v(inn)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata ota_light.txt gain_re gain_im

* heavy end: 40 kOhm string and the sampling capacitor
alterparam range_sel=1
alterparam sampling=1
reset
op
let iref_ua = 1e6*abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[id])
echo "iref_ua = $&iref_ua"
if iref_ua < 2.5 or iref_ua > 10
  echo "Error: the bias is not running"
end
let out_dc = v(out)
echo "out_dc = $&out_dc"
let out_error_mv = 1e3*(v(out) - v(ref) - 0.4)
echo "out_error_mv = $&out_error_mv"
ac dec 100 0.01 1g
let gain = -v(out)/v(inn)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata ota_heavy.txt gain_re gain_im
.endc
.end
