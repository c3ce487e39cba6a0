* pair offset with each half diode-connected at 20 uA

.param ihalf = 20u
.option reltol=1e-6 vntol=1e-9

* CLIENT PAIR, NMOS, COMMON CENTROID
vsource s 0 0
i1 0 g1 {ihalf}
i2 0 g2 {ihalf}
xpair g1 g2 g1 g2 s 0 pair_sg13_lv_nmos_f2_w4_l0p5_centroid_d2

* PMOS PAIR, INTERDIGITATED
i3 pg1 0 {ihalf}
i4 pg2 0 {ihalf}
xpmos pg1 pg2 pg1 pg2 ps vd pair_sg13_lv_pmos_f2_w4_l0p5_interdigitated_d2
vsupply vd 0 {vdd}
vpsource ps 0 {vdd}

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
op
let offset = 1000 * (v(g1) - v(g2))
let pmos_offset = 1000 * (v(pg1) - v(pg2))
let g1_before = v(g1)
let g2_before = v(g2)
let pg1_before = v(pg1)
let pg2_before = v(pg2)
echo "offset_mv = $&offset"
echo "pmos_offset_mv = $&pmos_offset"

* A 1 mV step of each source away from its body moves each diode's gate by 1 + gmb/gm.
alter vsource dc = 1m
let stepped = v(ps) - 1m
alter vpsource dc = $&stepped
op
let gain1 = (v(g1) - op1.g1_before) / 1m
let gain2 = (v(g2) - op1.g2_before) / 1m
echo "source_gain_1 = $&gain1"
echo "source_gain_2 = $&gain2"
let pgain1 = (op1.pg1_before - v(pg1)) / 1m
let pgain2 = (op1.pg2_before - v(pg2)) / 1m
echo "pmos_source_gain_1 = $&pgain1"
echo "pmos_source_gain_2 = $&pgain2"
.endc

.end
