* array on-resistance at full gate drive and 50 mV across the channel

.param vsd = 0.05

* HEADER ARRAY
vsource s 0 {vdd}
vbody b 0 {vdd}
vgate g 0 0
vdrain d 0 {vdd - vsd}
xheader d g s b array_sg13_lv_pmos_f40_w5_l0p13

* NARROWEST AND WIDEST FINGERS
vngate ng 0 {vdd}
vnarrow_n_drain nnd 0 {vsd}
xnarrow_n nnd ng 0 0 array_sg13_lv_nmos_f2_w0p3_l0p13
vwide_n_drain wnd 0 {vsd}
xwide_n wnd ng 0 0 array_sg13_lv_nmos_f4_w10_l0p13
vnarrow_p_drain npd 0 {vdd - vsd}
xnarrow_p npd g s b array_sg13_lv_pmos_f2_w0p3_l0p13
vwide_p_drain wpd 0 {vdd - vsd}
xwide_p wpd g s b array_sg13_lv_pmos_f4_w10_l0p13

* THICK-OXIDE SWITCHES
vhv_n_drain hnd 0 {vsd}
xhv_n hnd ng 0 0 array_sg13_hv_nmos_f4_w2_l0p45
vhv_p_drain hpd 0 {vdd - vsd}
xhv_p hpd g s b array_sg13_hv_pmos_f4_w2_l0p4

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
op
let ron = (v(s) - v(d)) / i(vdrain)
let narrow_n = v(nnd) / -i(vnarrow_n_drain)
let wide_n = v(wnd) / -i(vwide_n_drain)
let narrow_p = (v(s) - v(npd)) / i(vnarrow_p_drain)
let wide_p = (v(s) - v(wpd)) / i(vwide_p_drain)
let hv_n = v(hnd) / -i(vhv_n_drain)
let hv_p = (v(s) - v(hpd)) / i(vhv_p_drain)
echo "ron_ohm = $&ron"
echo "narrow_nmos_ron_ohm = $&narrow_n"
echo "wide_nmos_ron_ohm = $&wide_n"
echo "narrow_pmos_ron_ohm = $&narrow_p"
echo "wide_pmos_ron_ohm = $&wide_p"
echo "hv_nmos_ron_ohm = $&hv_n"
echo "hv_pmos_ron_ohm = $&hv_p"
.endc

.end
