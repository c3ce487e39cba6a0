* pass and weak-inversion devices against gate drive, weak ones also with the body reverse biased
.param vdd = 1.8
.param vds_pass = 0.15
.param vds_weak = 0.4
.param vsb_mid = 0.5
.param vsb_high = 1.0
.param vgs_step = 0.001
.csparam vdd = {vdd}
.csparam vgs_step = {vgs_step}
{{models}}
.temp {{temp}}

* SUPPLIES
vvdd vdd 0 {vdd}
vgate_n gate_n 0 0
egate_p gate_p 0 vdd gate_n 1
vpass_n pass_n 0 {vds_pass}
epass_p pass_p 0 vdd pass_n 1
vweak_n weak_n 0 {vds_weak}
eweak_p weak_p 0 vdd weak_n 1
vbody_n_mid body_n_mid 0 {-vsb_mid}
vbody_p_mid body_p_mid vdd {vsb_mid}
vbody_n_high body_n_high 0 {-vsb_high}
vbody_p_high body_p_high vdd {vsb_high}

* DEVICES
{{devices}}

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
dc vgate_n 0 $&vdd $&vgs_step
set filetype=ascii
write sweep.raw
.endc

.end
