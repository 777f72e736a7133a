* model_rails: the OTA bench's rail steps and long saturation on the Verilog-A model, for its saturation delay

.include params.spice

.param range_sel=0
.param ifs={5u + 15u*range_sel}

nota ref inn out vdd 0 ota
nstring out sense in string
vsup vdd 0 {vdd}

vref refsrc 0 0.4
rref refsrc ref 1k

* half-scale photocurrent puts the string's bottom and its gates at REF, as in the closed loop
ipd in 0 {ifs/2}
cpd in 0 5p
rpd in 0 50meg

xcs out 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

* DC-only feedback holds OUT at mid-scale; the drive moves INN alone
eshift shifted 0 out 0 1
vshift shifted lowered 0.4
lfb lowered inn 1g
cfb inn drive 1k
vdrive drive 0 dc 0.4 ac 1 pwl(0u 0.4 0.3u 0.4 0.302u 0.41 0.382u 0.41 0.384u 0.4 0.8u 0.4 0.802u 0.39 0.882u 0.39 0.884u 0.4 1.3u 0.4 1.302u 0.44 1.382u 0.44 1.384u 0.4 1.8u 0.4 1.802u 0.36 1.882u 0.36 1.884u 0.4 2.3u 0.4 2.302u 0.52 2.382u 0.52 2.384u 0.4 2.8u 0.4 2.802u 0.28 2.882u 0.28 2.884u 0.4 3.3u 0.4 3.31u 0.7 4.8u 0.7 4.81u 0.1 6.3u 0.1 6.31u 0.7 7.8u 0.7 8u 0.7 8.01u -0.5 28u -0.5 28.8u 0.7 31u 0.7 31.01u 1.3 51u 1.3 51.8u 0.1 54u 0.1)

.option klu

.control
tran 1n 54u 0 5n
wrdata rails_model.txt v(drive) v(out)
.endc
.end
