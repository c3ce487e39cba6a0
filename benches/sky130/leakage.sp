* Rail pair leakage ratios: domain leakage with full rails over domain leakage in standby and in sleep

.include domain.sp

* SUPPLY AND MODE
.csparam supply = {vdd}
vdd vdd 0 {vdd}
vstby stby 0 0
vsleep sleep 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

xdut vdd 0 vddl vssl vddl vssl stby sleep trim2 trim1 trim0 rail_pair

* Domain leakage is the current into the domain from VDDL and from main VDD, each through its own source.
vdomain_vdd vdd load_vdd 0
vdomain_vddl vddl load_vddl 0
xload load_vdd load_vddl 0 vssl domain

* A direct Newton start can swing the ladder nodes far enough to overflow the power in the kit's
* res_xhigh_po body expression, which voids the run, so every operating point starts from gmin stepping.
.option noopiter

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
* Each operating point is a plot of its own, so the figures are carried in variables.
op
let active = i(vdomain_vdd) + i(vdomain_vddl)
set active = "$&active"
alter vstby dc = supply
op
let standby = i(vdomain_vdd) + i(vdomain_vddl)
let standby_drop = (v(vdd) - v(vddl)) * 1000
let standby_rise = v(vssl) * 1000
echo "leakage_vddl_drop_mv = $&standby_drop"
echo "leakage_vssl_rise_mv = $&standby_rise"
set standby = "$&standby"
alter vsleep dc = supply
op
let sleep = i(vdomain_vdd) + i(vdomain_vddl)
let sleep_vddl = v(vddl)
let sleep_vssl = v(vssl)
echo "sleep_vddl_v = $&sleep_vddl"
echo "sleep_vssl_v = $&sleep_vssl"

let active = $active
let standby = $standby
let standby_ratio = active / standby
let sleep_ratio = active / sleep
let active_na = active * 1e9
let standby_na = standby * 1e9
let sleep_na = sleep * 1e9
echo "domain_active_na = $&active_na"
echo "domain_standby_na = $&standby_na"
echo "domain_sleep_na = $&sleep_na"
echo "standby_ratio = $&standby_ratio"
echo "sleep_ratio = $&sleep_ratio"
.endc

.end
