* on-resistance times finger width at full gate drive, one finger per width
.param vdd = 1.8
.param vds_low = 0.05
.param vds_high = 0.15
.csparam vds_low = {vds_low}
.csparam vds_high = {vds_high}
.csparam vds_span = {vds_high - vds_low}
{{models}}
.temp {{temp}}

* SUPPLIES
vvdd vdd 0 {vdd}
vgate_n gate_n 0 {vdd}
vdrain_n drain_n 0 {vds_low}
edrain_p drain_p 0 vdd drain_n 1

* DEVICES
{{devices}}

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
dc vdrain_n $&vds_low $&vds_high $&vds_span
set filetype=ascii
write ron.raw
.endc

.end
