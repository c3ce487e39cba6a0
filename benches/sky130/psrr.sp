* Rail pair supply rejection in standby: ripple on VDD over ripple on local VDD at 1 MHz

.include domain.sp

* SUPPLY AND MODE
vdd vdd 0 dc {vdd} ac 1
* The logic inputs that are high follow VDD, as a driver on the same supply would.
vstby stby vdd 0
vsleep sleep 0 0
vtrim2 trim2 0 0
vtrim1 trim1 vdd 0
vtrim0 trim0 vdd 0

xdut vdd 0 vddl vssl vddl vssl stby sleep trim2 trim1 trim0 rail_pair
xload vdd vddl 0 vssl domain

* A direct Newton start can swing the ladder nodes far enough to overflow the power in the kit's
* res_xhigh_po body expression, which voids the run, so every operating point starts from gmin stepping.
.option noopiter

.control
op
ac lin 1 1meg 1meg
let rejection = -db(v(vddl))
echo "vddl_1mhz_db = $&rejection"
.endc

.end
