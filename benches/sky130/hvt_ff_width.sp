* pfet_01v8_hvt on-resistance times width against finger width, L 0.15 um

.param w = 1
vsource s 0 1.8
vdrain d 0 1.75
vgate g 0 0
xprobe d g s s sky130_fd_pr__pfet_01v8_hvt w={w} l=0.15

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
foreach width 1 2 3 4 4.5 5 5.5 6 7
  alterparam w = $width
  reset
  op
  let ronw = 0.05 / i(vdrain) * $width
  echo "width $width um: ron_w_kohm_um = $&ronw"
end
.endc

.end
