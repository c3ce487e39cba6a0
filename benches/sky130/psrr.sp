* Rail pair supply rejection in standby: ripple on VDD over ripple on local VDD at 1 MHz

.include domain.sp
.param frequency = 1meg
.csparam frequency = {frequency}
.csparam line_cap = {line_cap}

* SUPPLY AND MODE
vdd vdd 0 dc {vdd} ac 1
* The logic inputs that are high follow VDD, as a driver on the same supply would.
vstby stby vdd 0
vsleep sleep 0 0
vtrim2 trim2 0 0
vtrim1 trim1 vdd 0
vtrim0 trim0 vdd 0

* The domain takes VDDL through a zero-volt source, so that its own share of the ripple can be read.
xdut vdd 0 vddl vssl vddl vssl stby sleep trim2 trim1 trim0 rail_pair
vdomain vddl load_vddl 0
xload vdd load_vddl 0 vssl domain

* A direct Newton start can swing the ladder nodes far enough to overflow the power in the kit's
* res_xhigh_po body expression, which voids the run, so every operating point starts from gmin stepping.
.option noopiter

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
op
let standby_na = i(vdomain) * 1e9
echo "domain_standby_na = $&standby_na"
ac lin 1 $&frequency $&frequency
let rejection = -db(v(vddl))
echo "vddl_1mhz_db = $&rejection"

* DOMAIN PATH
* The domain's current per volt of VDD ripple, less that of its line capacitance: the off PMOS
* on VDDL, whose gate and body follow VDD.
let leakage = i(vdomain) - j(2 * pi * frequency * line_cap) * v(vddl)
let leakage_ua = mag(leakage) * 1e6
echo "domain_ripple_ua_per_v = $&leakage_ua"
.endc

.end
