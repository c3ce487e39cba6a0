* off current with gate at source, drain swept up to the supply
.param vdd = 1.8
.param vds_min = 0.15
.param vds_step = 0.075
.csparam vdd = {vdd}
.csparam vds_min = {vds_min}
.csparam vds_step = {vds_step}
{{models}}
.temp {{temp}}

* SUPPLIES
vvdd vdd 0 {vdd}
vdrain_n drain_n 0 {vdd}
edrain_p drain_p 0 vdd drain_n 1

* DEVICES
{{devices}}

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
dc vdrain_n $&vds_min $&vdd $&vds_step
set filetype=ascii
write off.raw
.endc

.end
