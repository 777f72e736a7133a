* model_ota: the amplifier on the load of the step bench at mid-scale, loop open at SENSE, for the model's fit

.include ../../spice/bolmon_core.spice
.include ../../build/netlist/bolmon_bias.spice
.include ../../build/netlist/bolmon_biasdist.spice

.param range_sel=0
.param ifs={5u + 15u*range_sel}

xcore vdd 0 ref in sense inn out rng vbp vbpc vbn vbnc bolmon_core
xbias vdd 0 iref bolmon_bias
xdist vdd 0 iref vbp vbpc vbn vbnc bolmon_biasdist
vsup vdd 0 {vdd}

vref refsrc 0 0.4
rref refsrc ref 1k
vrng rngsrc 0 {range_sel*vdd}
rrng rngsrc rng 1k

* half-scale photocurrent puts the string's bottom and its gates at REF, as in the closed loop
ipd in 0 {ifs/2}
cpd in 0 5p
rpd in 0 50meg

xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

* holding source for the output's current limits, off until the last run
vhold held 0 0.8
rhold out held 1e15

* output impedance probe, and a copy of the sampling capacitor to read its value at the corner
iout 0 out dc 0 ac 0
vprobe probe 0 dc 0 ac 1
xprobe probe 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* DC-only feedback holds OUT at mid-scale; the drive moves INN alone
eshift shifted 0 out 0 1
vshift shifted lowered 0.4
lfb lowered inn 1g
cfb inn drive 1k
vdrive drive 0 dc 0.4 ac 1 pwl(0u 0.4 0.3u 0.4 0.302u 0.41 0.382u 0.41 0.384u 0.4 0.8u 0.4 0.802u 0.39 0.882u 0.39 0.884u 0.4 1.3u 0.4 1.302u 0.44 1.382u 0.44 1.384u 0.4 1.8u 0.4 1.802u 0.36 1.882u 0.36 1.884u 0.4 2.3u 0.4 2.302u 0.52 2.382u 0.52 2.384u 0.4 2.8u 0.4 2.802u 0.28 2.882u 0.28 2.884u 0.4 3.3u 0.4 3.31u 0.7 4.8u 0.7 4.81u 0.1 6.3u 0.1 6.31u 0.7 7.8u 0.7 8u 0.7 8.01u -0.5 28u -0.5 28.8u 0.7 31u 0.7 31.01u 1.3 51u 1.3 51.8u 0.1 54u 0.1)

.option klu

.control
op
let iref_ua = 1e6*abs(@m.xbias.xm5.msky130_fd_pr__pfet_01v8[id])
echo "iref_ua = $&iref_ua"
if iref_ua < 2.5 or iref_ua > 10
  echo "Error: the bias is not running"
end

* gain, feedback factor with SENSE open, and the gate's admittance
ac dec 50 0.01 300meg
let gain = -v(out)/v(inn)
let beta = v(sense)/v(out)
let gate = -i(vdrive)/v(inn)
wrdata ota_ac.txt real(gain) imag(gain) real(beta) imag(beta) real(gate) imag(gate)

* impedance at OUT with the drive held, and the sampling capacitor's current
alter vdrive acmag=0
alter iout acmag=1
ac dec 50 0.01 300meg
wrdata ota_zout.txt real(v(out)) imag(v(out)) real(i(vprobe)) imag(i(vprobe))

* 80 ns pulses of 10, 40 and 120 mV at INN show the input pair's compression, 300 mV steps drive OUT to each
* rail and back, then 900 mV for 20 us saturate it there as an overload does, and a 0.8 us ramp releases it
* about as fast as IN comes back in the overload bench
tran 1n 54u 0 5n
wrdata ota_tran.txt v(drive) v(out)

* the same steps with OUT held at mid-scale give the source and sink limits
alter rhold 1m
tran 1n 6.3u 0 1n
wrdata ota_hold.txt i(vhold) v(out) v(in)
.endc
.end
