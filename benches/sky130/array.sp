* array on-resistance at full gate drive and 50 mV across the channel

.param vsd = 0.05

* HEADER ARRAY
vsource s 0 {vdd}
vbody b 0 {vdd}
vgate g 0 0
vdrain d 0 {vdd - vsd}
xheader d g s b array_pfet_01v8_hvt_f40_w5_l0p15

* FOOTER-LIKE ARRAY
vfooter_gate fg 0 {vdd}
vfooter_drain fd 0 {vsd}
xfooter fd fg 0 0 array_nfet_01v8_f8_w2_l0p15

* LOW-THRESHOLD ARRAYS
vnlvt_drain nd 0 {vsd}
xnlvt nd fg 0 0 array_nfet_01v8_lvt_f2_w1_l0p35
vplvt_drain pd 0 {vdd - vsd}
xplvt pd g s b array_pfet_01v8_lvt_f2_w2_l0p35

* WIDEST FINGERS FOR ONE TAP ROW
vwide_drain wd 0 {vdd - vsd}
xwide wd g s b array_pfet_01v8_f4_w13p48_l0p15

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
op
let ron = (v(s) - v(d)) / i(vdrain)
let footer = v(fd) / -i(vfooter_drain)
let nlvt = v(nd) / -i(vnlvt_drain)
let plvt = (v(s) - v(pd)) / i(vplvt_drain)
let wide = (v(s) - v(wd)) / i(vwide_drain)
echo "ron_ohm = $&ron"
echo "footer_ron_ohm = $&footer"
echo "nlvt_ron_ohm = $&nlvt"
echo "plvt_ron_ohm = $&plvt"
echo "wide_ron_ohm = $&wide"
.endc

.end
