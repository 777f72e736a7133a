* model_overload: the overload bench's four times full scale and its release, on the Verilog-A model

.include params.spice

.param range_sel=0
.param sampling=1
.param ifs={5u + 15u*range_sel}

nota ref sense out vdd 0 ota
nstring out sense in string
vsup vdd 0 {vdd}
vref refsrc 0 0.4
rref refsrc ref 1k

* photocurrent in units of full scale, 10 ns edges at 1 us and 21 us
vstim stim 0 pwl(0 0.5 1u 0.5 1.01u 4 21u 4 21.01u 0.5)
gpd in 0 stim 0 {ifs}
cpd in 0 5p
rpd in 0 50meg

* sampling capacitor, attached (1 mOhm) or left off (1e15 Ohm), and the wire to it
rcs out cs {1m + (1 - sampling)*1e15}
xcs cs 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
cwire out 0 50f

.control
tran 2n 36u 0 5n
wrdata overload_model.txt v(stim) v(out) v(in)
.endc
.end
