* Rail pair trim: for each code and line, the change from code 3 less 10 mV times (code - 3)

.include domain.sp

* SUPPLY AND MODE
.csparam supply = {vdd}
vdd vdd 0 {vdd}
vstby stby 0 {vdd}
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
let drop = vector(8)
let rise = vector(8)
let code = 0
while code < 8
  let bit2 = floor(code / 4)
  let bit1 = floor(code / 2) - 2 * bit2
  let bit0 = code - 2 * floor(code / 2)
  alter vtrim2 dc = bit2 * supply
  alter vtrim1 dc = bit1 * supply
  alter vtrim0 dc = bit0 * supply
  op
  let drop[code] = (v(vdd) - v(vddl)) * 1000
  let rise[code] = v(vssl) * 1000
  let code = code + 1
end

let code = 0
while code < 8
  let drop_error = drop[code] - drop[3] - 10 * (code - 3)
  let rise_error = rise[code] - rise[3] - 10 * (code - 3)
  let drop_value = drop[code]
  let rise_value = rise[code]
  echo "trim_vddl_drop_mv_code$&code = $&drop_value"
  echo "trim_vssl_rise_mv_code$&code = $&rise_value"
  echo "step_error_mv = $&drop_error"
  echo "step_error_mv = $&rise_error"
  let code = code + 1
end
.endc

.end
