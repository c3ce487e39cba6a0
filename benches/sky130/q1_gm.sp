* header Q1 transconductance at 0.1 and 0.2 uA, tt, -40 C, Vsd = 150 mV

.temp -40

vsource s 0 1.8
vgate g 0 1.8
vdrain d 0 1.65
xq1 d g s s sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m=12

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
let cline = 20e-12

* GATE SWEEP
dc vgate 0.6 1.8 1m

* The slope of the sweep is printed next to the device gm to catch a gm that leaves out m = 12.
let gm_sweep = -deriv(i(vdrain))

foreach current 100n 200n

  * GATE VOLTAGE FOR THE CURRENT
  setplot dc1
  meas dc vg_target when i(vdrain)=$current
  meas dc gm_slope find gm_sweep when i(vdrain)=$current
  let gm_slope_us = gm_slope * 1e6
  set vg = "$&vg_target"
  set gm_slope_us = "$&gm_slope_us"

  * OPERATING POINT
  alter vgate dc = $vg
  op
  let id_na = i(vdrain) * 1e9
  let gm = @m.xq1.msky130_fd_pr__pfet_01v8_hvt[gm]
  let gm_us = gm * 1e6
  let gm_over_id = gm / i(vdrain)
  let pole = gm / const.cline

  echo "vg_{$current}_v = $vg"
  echo "id_{$current}_na = $&id_na"
  echo "gm_{$current}_us = $&gm_us"
  echo "gm_over_id_{$current}_per_v = $&gm_over_id"
  echo "pole_{$current}_rad_s = $&pole"
  echo "gm_slope_{$current}_us = $gm_slope_us"
end
.endc

.end
