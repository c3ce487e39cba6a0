* Rail pair exit from sleep: into active until both lines stay within 2% of VDD from their rails, and into standby until both stay within 150 +/- 30 mV

.include domain.sp
.param edge = 20n
.csparam edge = {edge}

* SUPPLY AND MODE
.csparam supply = {vdd}
vdd vdd 0 {vdd}
vstby stby 0 0
vsleep sleep 0 pwl(0 {vdd} {edge - 50p} {vdd} {edge + 50p} 0)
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
* Steps as chosen in "Time steps of the transient and AC benches" of the rail's hand model document.
* Each line is judged by its distance from its own rail. A figure counts only if the
* transient runs on for at least twice as long after it.
set figures = ( active_ns standby_us )
set stops = ( 200n 420u )
set steps = ( 100p 500n )
set scales = ( 1e9 1e6 )
let mode = 0
foreach figure $figures
  let index = mode + 1
  if mode = 1
    alter vstby dc = supply
  end
  tran $steps[$&index] $stops[$&index]
  let from_rail_h = v(vdd) - v(vddl)
  let from_rail_f = v(vssl)
  let high = 0.02 * v(vdd)[0]
  let low = -high
  if mode = 1
    let low = 0.12
    let high = 0.18
  end
  let k = vector(length(time))
  let tail = length(time) - 1
  let settled = 0
  foreach line from_rail_h from_rail_f
    let distance = $line
    let outside = (distance lt low) or (distance gt high)
    let last = vecmax(outside * k)
    if last = tail
      echo "sleep_exit: $line is outside its band at the end of the $figure transient"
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
    if crossing gt settled
      let settled = crossing
    end
  end
  let after = settled - edge
  if after * 2 gt time[tail] - edge
    echo "sleep_exit: the $figure transient is shorter than twice its figure"
    quit 1
  end
  let value = after * $scales[$&index]
  echo "$figure = $&value"
  let mode = mode + 1
end
.endc

.end
