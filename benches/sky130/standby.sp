* Rail pair in standby: drop of local VDD and rise of local VSS at -40, 27 and 85 C

.include domain.sp

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vstby stby 0 {vdd}
vsleep sleep 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}

* The sense pins are tied to the lines at the load.
xdut vdd 0 vddl vssl vddl vssl stby sleep trim2 trim1 trim0 rail_pair
xload vdd vddl 0 vssl domain

* A direct Newton start can swing the ladder nodes far enough to overflow the power in the kit's
* res_xhigh_po body expression, which voids the run, so every operating point starts from gmin stepping.
.option noopiter

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
* One run per sample keeps the mismatch draw across the three temperatures.
foreach celsius -40 27 85
  option temp=$celsius
  op
  let drop = (v(vdd) - v(vddl)) * 1000
  let rise = v(vssl) * 1000
  echo "vddl_drop_mv = $&drop"
  echo "vssl_rise_mv = $&rise"
  if $celsius = -40
    echo "vddl_drop_m40_mv = $&drop"
    echo "vssl_rise_m40_mv = $&rise"
  else
    echo "vddl_drop_{$celsius}_mv = $&drop"
    echo "vssl_rise_{$celsius}_mv = $&rise"
  end
end
.endc

.end
