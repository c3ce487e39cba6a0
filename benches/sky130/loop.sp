* Rail pair loops in standby: phase margin of each by a Tian probe in its sense path, at load current iload

.include domain.sp
.param iload = 100n

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vstby stby 0 {vdd}
vsleep sleep 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

xdut vdd 0 vddl vssl snsp snsn stby sleep trim2 trim1 trim0 rail_pair
xload vdd vddl 0 vssl domain
iload vddl vssl dc {iload}

* PROBES
* Each sense pin is the loop input and its line the loop output. The voltage source carries
* the voltage injection and the current source the current injection, one run each.
vprobe_header snsp vddl dc 0 ac 0
iprobe_header 0 vddl dc 0 ac 0
vprobe_footer snsn vssl dc 0 ac 0
iprobe_footer 0 vssl dc 0 ac 0

* OPERATING POINT
* The clamp only keeps the solver away from states where the lines cross, which it can
* otherwise reach through the input devices' gate current at tens of volts.
.nodeset v(vddl)={vdd - 0.15} v(vssl)=0.15
dclamp vssl vddl dclamp
.model dclamp d

* A direct Newton start can swing the ladder nodes far enough to overflow the power in the kit's
* res_xhigh_po body expression, which voids the run, so every operating point starts from gmin stepping.
.option noopiter

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
* Points a decade as chosen in "Time steps of the transient and AC benches" of the rail's hand model document.
set points = 20
op
let drop = (v(vdd) - v(vddl)) * 1000
let rise = v(vssl) * 1000
echo "loop_vddl_drop_mv = $&drop"
echo "loop_vssl_rise_mv = $&rise"
let header_gate = v(xdut.g1)
let footer_gate = v(xdut.g2)
echo "header_gate_v = $&header_gate"
echo "footer_gate_v = $&footer_gate"

alter @vprobe_header[acmag] = 1
ac dec $points 1 1g
alter @vprobe_header[acmag] = 0
alter @iprobe_header[acmag] = 1
ac dec $points 1 1g
alter @iprobe_header[acmag] = 0
alter @vprobe_footer[acmag] = 1
ac dec $points 1 1g
alter @vprobe_footer[acmag] = 0
alter @iprobe_footer[acmag] = 1
ac dec $points 1 1g

* LOOP GAINS
* T = (Tv Ti - 1) / (Tv + Ti + 2), with Tv from the voltage run and Ti from the current run.
let tv_header = -ac1.v(vddl) / ac1.v(snsp)
let ti_header = -(1 + ac2.i(vprobe_header)) / ac2.i(vprobe_header)
let t_header = (tv_header * ti_header - 1) / (tv_header + ti_header + 2)
let tv_footer = -ac3.v(vssl) / ac3.v(snsn)
let ti_footer = -(1 + ac4.i(vprobe_footer)) / ac4.i(vprobe_footer)
let t_footer = (tv_footer * ti_footer - 1) / (tv_footer + ti_footer + 2)

let header_db = db(t_header)
let header_deg = 180 / pi * cph(t_header)
let footer_db = db(t_footer)
let footer_deg = 180 / pi * cph(t_footer)

meas ac dc_gain_header_db find header_db at=1
meas ac crossover_header_hz when header_db=0
meas ac phase_header_deg find header_deg when header_db=0
* The gain margin is minus the loop gain where the phase reaches -180 degrees.
meas ac gain_at_180_header_db find header_db when header_deg=-180
meas ac dc_gain_footer_db find footer_db at=1
meas ac crossover_footer_hz when footer_db=0
meas ac phase_footer_deg find footer_deg when footer_db=0
meas ac gain_at_180_footer_db find footer_db when footer_deg=-180

let pm_header = 180 + phase_header_deg
let pm_footer = 180 + phase_footer_deg
echo "pm_header_deg = $&pm_header"
echo "pm_footer_deg = $&pm_footer"
.endc

.end
