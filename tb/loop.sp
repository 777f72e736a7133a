* loop: transimpedance loop gain from voltage and current injection between SENSE and INN

.include ../spice/bolmon_core.spice
.include ../build/netlist/bolmon_bias.spice
.include ../build/netlist/bolmon_biasdist.spice

.param range_sel=0
.param sampling=1
.param frac=0.5
.param ifs={5u + 15u*range_sel}

xcore vdd 0 ref in sense inn out rng vbp vbpc vbn vbnc bolmon_core
xbias vdd 0 iref bolmon_bias
xdist vdd 0 iref vbp vbpc vbn vbnc bolmon_biasdist
vsup vdd 0 {vdd}

* injection point, closed at DC: voltage in the first sweep, current in the second
vinj inn sense dc 0 ac 1
iinj 0 inn dc 0 ac 0

vref refsrc 0 0.4
rref refsrc ref 1k
vrng rngsrc 0 {range_sel*vdd}
rrng rngsrc rng 1k

* photodiode at a fraction of full scale
ipd in 0 {frac*ifs}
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

* a loop that does not hold its summing node at REF has no margin to read, so a row judges this
let sense_mv = 1e3*(v(sense) - v(ref))
echo "sense_mv = $&sense_mv"

ac dec 100 0.001 1g
let gain = -v(out)/v(inn)
meas ac dc_gain_db find vdb(gain) at=0.001
let tv = -v(sense)/v(inn)

* Above some tens of MHz the gate at INN no longer outweighs the sense switch, and the voltage ratio alone
* reads a loop gain that rises again; the current ratio and Middlebrook's formula take that loading out.
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 100 0.001 1g
let ti = i(vinj)/(1 - i(vinj))
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)

* the margins are read by tb/margin.py
let tloop_re = real(tloop)
let tloop_im = imag(tloop)
wrdata loop_gain.txt tloop_re tloop_im
.endc
.end
