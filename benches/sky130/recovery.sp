* Rail pair recovery from standby into active: each line from the STBY edge until it stays within 2% of VDD

.include domain.sp
.param edge = 20n
.csparam edge = {edge}

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vstby stby 0 pwl(0 {vdd} {edge - 50p} {vdd} {edge + 50p} 0)
vsleep sleep 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

xdut vdd 0 vddl vssl vddl vssl stby sleep trim2 trim1 trim0 rail_pair
xload vdd vddl 0 vssl domain

* A direct Newton start can swing the ladder nodes far enough to overflow the power in the kit's
* res_xhigh_po body expression, which voids the run, so every operating point starts from gmin stepping.
.option noopiter

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
* Each line is judged by its distance from its own rail.
* Steps as chosen in "Time steps of the transient and AC benches" of the rail's hand model document.
set steps = ( 100p )
tran $steps[1] 50n
let high = 0.02 * v(vdd)[0]
let low = -high
let k = vector(length(time))
let tail = length(time) - 1
let start_drop = (v(vdd)[0] - v(vddl)[0]) * 1000
let start_rise = v(vssl)[0] * 1000
echo "recovery_start_drop_mv = $&start_drop"
echo "recovery_start_rise_mv = $&start_rise"

let from_rail_h = v(vdd) - v(vddl)
let from_rail_f = v(vssl)
set figures = ( vddl_ns vssl_ns )
let index = 1
foreach line from_rail_h from_rail_f
  let distance = $line
  let outside = (distance lt low) or (distance gt high)
  let last = vecmax(outside * k)
  if last = tail
    echo "recovery: $line is outside its band at the end of the transient"
    quit 1
  end
  * A line that is never outside its band after the edge settles at the edge.
  let crossing = edge
  if outside[last] = 1
    let level = high
    if distance[last] lt low
      let level = low
    end
    let crossing = time[last] + (level - distance[last]) / (distance[last + 1] - distance[last]) * (time[last + 1] - time[last])
  end
  if crossing lt edge
    let crossing = edge
  end
  let value = (crossing - edge) * 1e9
  echo "$figures[$&index] = $&value"
  let index = index + 1
end
.endc

.end
