* matched pairs and resistor pairs on the mismatch sections, one draw per instance
.param vdd = 1.8
.param vds = 0.4
.param vgs_max = 1.8
.param vgs_step = 0.001
.param vres = 0.05
.csparam vgs_max = {vgs_max}
.csparam vgs_step = {vgs_step}
{{models}}
.temp {{temp}}
.option seed={{seed}}

* SUPPLIES
vvdd vdd 0 {vdd}
vgate_n gate_n 0 0
egate_p gate_p 0 vdd gate_n 1
vdrain_n drain_n 0 {vds}
edrain_p drain_p 0 vdd drain_n 1
vres res 0 {vres}

* DEVICES
{{devices}}

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
dc vgate_n 0 $&vgs_max $&vgs_step
set filetype=ascii
write mismatch.raw
.endc

.end
