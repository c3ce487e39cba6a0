* Rail pair controller current in standby and in sleep: current into the VDD pin less current out of the VDDL pin

.include domain.sp

* SUPPLY AND MODE
.csparam supply = {vdd}
vdd vdd 0 {vdd}
vstby stby 0 {vdd}
vsleep sleep 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

* Each pin of the block is fed through a zero-volt source, so that its current is read alone.
vpin_vdd vdd dut_vdd 0
vpin_vddl dut_vddl vddl 0
xdut dut_vdd 0 dut_vddl vssl vddl vssl stby sleep trim2 trim1 trim0 rail_pair
xload vdd vddl 0 vssl domain

* A direct Newton start can swing the ladder nodes far enough to overflow the power in the kit's
* res_xhigh_po body expression, which voids the run, so every operating point starts from gmin stepping.
.option noopiter

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
op
let standby = (i(vpin_vdd) - i(vpin_vddl)) * 1e6
echo "standby_ua = $&standby"

alter vsleep dc = supply
op
let sleep = (i(vpin_vdd) - i(vpin_vddl)) * 1e9
echo "sleep_na = $&sleep"
.endc

.end
