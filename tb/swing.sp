* swing: OUT against the photocurrent up to four times full scale, and the range of REF, closed loop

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

vref refsrc 0 0.4
rref refsrc ref 1k
vrng rngsrc 0 {range_sel*vdd}
rrng rngsrc rng 1k

* photocurrent in units of full scale, set by the stimulus node
vstim stim 0 0
gpd in 0 stim 0 {ifs}
cpd in 0 5p
rpd in 0 50meg

* sampling capacitor and the wire to it
xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

.option klu

.control
save v(vdd) v(out) v(sense) v(ref) v(in) v(xcore.xota.cs) @m.xbias.xm5.msky130_fd_pr__pfet_01v8[id]

* photocurrent from zero to four times full scale
dc vstim 0 4 0.02
let iref_ua = 1e6*abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[id])
let iref_lo = vecmin(iref_ua)
let iref_hi = vecmax(iref_ua)
echo "iref_ua = $&iref_lo"
if iref_lo < 2.5 or iref_hi > 10
  echo "Error: the bias is not running"
end

* OUT - REF = I Rf + (SENSE - REF), so SENSE leaving its zero-current level by 1 mV ends the linear swing
let rise = v(out) - v(ref)
meas dc out_fs_v find rise at=1
let sense_error = v(sense) - v(sense)[0]
meas dc swing_v find rise when sense_error=-1m cross=1
meas dc swing_fs when sense_error=-1m cross=1
meas dc clamp_v find v(out) at=4
meas dc in_clamp_v find v(in) at=4

* REF swept at zero and at full-scale photocurrent
foreach level 0 1
  set scale = full
  if $level = 0
    set scale = zero
  end
  alter vstim dc=$level
  dc vref 0 1.4 0.01

  * The block works where SENSE - REF stays within 1 mV of its value at 0.4 V and the input pair's tail keeps
  * the 0.15 V of the tail_headroom row. OUT - REF is no guide here, since the photodiode's shunt draws REF / Rpd.
  let center = 40
  let error = v(sense) - v(ref)
  let deviation = abs(error - error[center])
  let tail = v(vdd) - v(xcore.xota.cs)
  let last = length(deviation) - 1
  let low = center
  while low > 0
    if deviation[low - 1] > 1m or tail[low - 1] < 0.15
      break
    end
    let low = low - 1
  end
  let high = center
  while high < last
    if deviation[high + 1] > 1m or tail[high + 1] < 0.15
      break
    end
    let high = high + 1
  end
  let ref_low = v(ref)[low]
  let ref_high = v(ref)[high]
  let tail_high = tail[high]
  echo "ref_min_{$scale}_v = $&ref_low"
  echo "ref_max_{$scale}_v = $&ref_high"
  echo "tail_at_ref_max_{$scale}_v = $&tail_high"
end
.endc
.end
