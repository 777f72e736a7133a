* model_step: the full-scale step of the step bench, on the Verilog-A model

.include params.spice

.param range_sel=0
.param sampling=1
.param ifs={5u + 15u*range_sel}

nota ref sense out vdd 0 ota
nstring out sense in string
vsup vdd 0 {vdd}
vref refsrc 0 0.4
rref refsrc ref 1k

* photocurrent follows the stimulus node, 10 ns edges at 1 us and 6 us
vstim stim 0 pwl(0 0 1u 0 1.01u 1 6u 1 6.01u 0)
gpd in 0 stim 0 {ifs}
cpd in 0 5p
rpd in 0 50meg

* sampling capacitor, attached (1 mOhm) or left off (1e15 Ohm), and the wire to it
rcs out cs {1m + (1 - sampling)*1e15}
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

.control
tran 2n 11u 0 5n
wrdata step_model.txt v(stim) v(out)
.endc
.end
