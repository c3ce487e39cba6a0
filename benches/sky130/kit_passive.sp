* xhigh-poly resistor against length and MIM capacitor against size
.param vres = 0.05
.param freq = 1e6
.csparam freq = {freq}
{{models}}
.temp {{temp}}

* SUPPLIES
vres res 0 {vres}
vcap cap 0 dc 0 ac 1

* DEVICES
{{devices}}

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
op
set filetype=ascii
write passive_op.raw
ac lin 1 $&freq $&freq
write passive_ac.raw
.endc

.end
