* model_loop: the loop bench's Middlebrook injection between SENSE and INN, on the Verilog-A model

.include params.spice

.param range_sel=0
.param sampling=1
.param frac=0.5
.param ifs={5u + 15u*range_sel}

nota ref inn out vdd 0 ota
nstring out sense in string
vsup vdd 0 {vdd}

* injection point, closed at DC: voltage in the first sweep, current in the second
vinj inn sense dc 0 ac 1
iinj 0 inn dc 0 ac 0

vref refsrc 0 0.4
rref refsrc ref 1k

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
ac dec 100 0.001 1g
let tv = -v(sense)/v(inn)
alter @vinj[acmag]=0
alter @iinj[acmag]=1
ac dec 100 0.001 1g
let ti = i(vinj)/(1 - i(vinj))
let tloop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tloop_re = real(tloop)
let tloop_im = imag(tloop)
wrdata loop_gain_model.txt tloop_re tloop_im
.endc
.end
