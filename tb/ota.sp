* ota: the amplifier alone on its design load, showing the double pole-zero cancellation

xota vdd 0 inp inn out vbp vbpc vbn vbnc bolmon_ota
xbias vdd 0 iref bolmon_bias
xdist vdd 0 iref vbp vbpc vbn vbnc bolmon_biasdist
vsup vdd 0 {vdd}

vinp inp 0 0.4

* design load, 4.6 pF of MIM
xcl out 0 sky130_fd_pr__cap_mim_m3_1 w=47.9 l=47.9

* DC-only feedback that holds OUT at mid-scale (0.8 V); AC drives INN alone
eshift shifted 0 out 0 1
vshift shifted lowered 0.4
lfb lowered inn 1g
cfb inn drive 1
vdrive drive 0 dc 0.4 ac 1

.control
op
let iref_ua = 1e6*abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[id])
echo "iref_ua = $&iref_ua"
if iref_ua < 2.5 or iref_ua > 10
  echo "Error: the bias is not running"
end
let out_dc = v(out)
echo "out_dc = $&out_dc"

* the margin is read by tb/margin.py over every unity-gain crossing
ac dec 100 1 1g
let gain = -v(out)/v(inn)
let gain_re = real(gain)
let gain_im = imag(gain)
wrdata ota_gain.txt gain_re gain_im
.endc
.end
