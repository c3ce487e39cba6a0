* off devices of the domain load in standby, source on a local line that sits a swept drop inside the rail
.param vdd = 1.8
.param drop_max = 0.3
.param drop_step = 0.005
.csparam drop_max = {drop_max}
.csparam drop_step = {drop_step}
{{models}}
.temp {{temp}}

* SUPPLIES
* VSSL is the drop above ground, and VDDL follows it down from VDD.
vvdd vdd 0 {vdd}
vvssl vssl 0 0
evddl vddl 0 vdd vssl 1

* DEVICES
{{devices}}

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
dc vvssl 0 $&drop_max $&drop_step
set filetype=ascii
write standby.raw
.endc

.end
