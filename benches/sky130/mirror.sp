* mirror ratio with the output held at the input's voltage

.option reltol=1e-6 vntol=1e-9

* CLIENT MIRROR, PMOS 1:8
vsupply vd 0 {vdd}
iin feed 0 {iin}
vfeed in feed 0
vsense out held 0
ehold held 0 in 0 1
xmirror in out vd vd mirror_pfet_01v8_r1to8_w2_l1

* NMOS 2:4
inin 0 nfeed {iin}
vnfeed nfeed nin 0
vnsense nout nheld 0
enhold nheld 0 nin 0 1
xnmos nin nout 0 0 mirror_nfet_01v8_r2to4_w2_l1

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
op
let ratio = 100 * (i(vsense) / (8 * i(vfeed)) - 1)
let nmos_ratio = 100 * (-i(vnsense) / (2 * i(vnfeed)) - 1)
echo "ratio_error_pct = $&ratio"
echo "nmos_ratio_error_pct = $&nmos_ratio"
.endc

.end
