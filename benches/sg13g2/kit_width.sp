* SG13G2 MOS on-resistance times width against finger width, one finger, lv at L 0.13 um, hv at its shortest L

* Sources and bodies sit at 0 V, so the p devices take negative gate and drain voltages.

.param wf = 1
.param vglv = 1.2
.param vghv = 1.2
.param vds = 0.05

vglv_n glvn 0 {vglv}
vglv_p glvp 0 {-vglv}
vghv_n ghvn 0 {vghv}
vghv_p ghvp 0 {-vghv}
vlv_n dlvn 0 {vds}
vlv_p dlvp 0 {-vds}
vhv_n dhvn 0 {vds}
vhv_p dhvp 0 {-vds}
XMlvn dlvn glvn 0 0 sg13_lv_nmos w={wf*1e-6} l=0.13u ng=1
XMlvp dlvp glvp 0 0 sg13_lv_pmos w={wf*1e-6} l=0.13u ng=1
XMhvn dhvn ghvn 0 0 sg13_hv_nmos w={wf*1e-6} l=0.45u ng=1
XMhvp dhvp ghvp 0 0 sg13_hv_pmos w={wf*1e-6} l=0.40u ng=1

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
* RON TIMES WIDTH
foreach drive 1.2 3.3
  alterparam vghv = $drive
  foreach width 0.3 0.5 1 2 3 4 5 6 7 8 10
    alterparam wf = $width
    reset
    op
    let lvn = 0.05 / abs(i(vlv_n)) * $width / 1000
    let lvp = 0.05 / abs(i(vlv_p)) * $width / 1000
    let hvn = 0.05 / abs(i(vhv_n)) * $width / 1000
    let hvp = 0.05 / abs(i(vhv_p)) * $width / 1000
    if $drive < 2
      echo "ronw sg13_lv_nmos vgs 1.2 w $width kohm_um $&lvn"
      echo "ronw sg13_lv_pmos vgs 1.2 w $width kohm_um $&lvp"
    end
    echo "ronw sg13_hv_nmos vgs $drive w $width kohm_um $&hvn"
    echo "ronw sg13_hv_pmos vgs $drive w $width kohm_um $&hvp"
  end
end

* OFF CURRENT PER UM
alterparam vglv = 0
alterparam vghv = 0
alterparam vds = 1.2
foreach width 1 5
  alterparam wf = $width
  reset
  op
  let lvn = abs(i(vlv_n)) / $width
  let lvp = abs(i(vlv_p)) / $width
  let hvn = abs(i(vhv_n)) / $width
  let hvp = abs(i(vhv_p)) / $width
  echo "ioff sg13_lv_nmos w $width a_per_um $&lvn"
  echo "ioff sg13_lv_pmos w $width a_per_um $&lvp"
  echo "ioff sg13_hv_nmos w $width a_per_um $&hvn"
  echo "ioff sg13_hv_pmos w $width a_per_um $&hvp"
end
.endc

.end
