* Rail pair in standby: off current of the cut-off devices on each gate and bias node over the current that drives the node

.include domain.sp

* SUPPLY AND MODE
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
op
let drop = (v(vdd) - v(vddl)) * 1000
let rise = v(vssl) * 1000
echo "gate_leakage_vddl_drop_mv = $&drop"
echo "gate_leakage_vssl_rise_mv = $&rise"

* NODES
* Devices are read by their paths in the rail pair's cells, and a device of several fingers is summed over them.
* Q1 gate: header output branch against the active and sleep pulls
let drive = 0
foreach k 1 2 3 4
  let drive = drive + abs(@m.xdut.xhdr.xhc2_{$k}.msky130_fd_pr__pfet_01v8[id])
end
let off = abs(@m.xdut.xctl.xpa1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xctl.xps1.msky130_fd_pr__pfet_01v8_hvt[id])
let ratio = off / drive
let drive_na = drive * 1e9
let off_na = off * 1e9
echo "header_gate_drive_na = $&drive_na"
echo "header_gate_off_na = $&off_na"
echo "off_ratio = $&ratio"

* Q2 gate: footer output mirror against the active and sleep pulls
let drive = 0
foreach k 1 2
  let drive = drive + abs(@m.xdut.xftr.xf8_{$k}.msky130_fd_pr__pfet_01v8[id])
end
let off = abs(@m.xdut.xctl.xps2.msky130_fd_pr__nfet_01v8[id])
foreach k 1 2 3 4
  let off = off + abs(@m.xdut.xctl.xpa2_{$k}.msky130_fd_pr__pfet_01v8_hvt[id])
end
let ratio = off / drive
let drive_na = drive * 1e9
let off_na = off * 1e9
echo "footer_gate_drive_na = $&drive_na"
echo "footer_gate_off_na = $&off_na"
echo "off_ratio = $&ratio"

* Reference diode
let drive = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let drive = drive + abs(@m.xdut.xbias.xnb_{$k}.msky130_fd_pr__nfet_01v8[id])
end
let off = abs(@m.xdut.xbias.xro.msky130_fd_pr__nfet_01v8[id])
let ratio = off / drive
let drive_na = drive * 1e9
let off_na = off * 1e9
echo "reference_drive_na = $&drive_na"
echo "reference_off_na = $&off_na"
echo "off_ratio = $&ratio"

* PMOS bias diode
let drive = 0
foreach k 1 2 3 4 5 6
  let drive = drive + abs(@m.xdut.xbias.xpb_{$k}.msky130_fd_pr__pfet_01v8[id])
end
let off = abs(@m.xdut.xbias.xpo.msky130_fd_pr__pfet_01v8_hvt[id])
let ratio = off / drive
let drive_na = drive * 1e9
let off_na = off * 1e9
echo "bias_p_drive_na = $&drive_na"
echo "bias_p_off_na = $&off_na"
echo "off_ratio = $&ratio"

* Cascode bias diode
let drive = abs(@m.xdut.xbias.xcb.msky130_fd_pr__pfet_01v8[id])
let off = abs(@m.xdut.xbias.xco.msky130_fd_pr__pfet_01v8_hvt[id])
let ratio = off / drive
let drive_na = drive * 1e9
let off_na = off * 1e9
echo "cascode_drive_na = $&drive_na"
echo "cascode_off_na = $&off_na"
echo "off_ratio = $&ratio"

* Bleeder diode on VSSL
let drive = abs(@m.xdut.xctl.xbd.msky130_fd_pr__nfet_01v8[id])
let off = abs(@m.xdut.xctl.xbo.msky130_fd_pr__nfet_01v8[id])
let ratio = off / drive
let drive_na = drive * 1e9
let off_na = off * 1e9
echo "bleeder_drive_na = $&drive_na"
echo "bleeder_off_na = $&off_na"
echo "off_ratio = $&ratio"
.endc

.end
