* on-resistance times width of one 5 um finger of each MOS device at its shortest L, full gate drive, 50 mV

vsource s 0 1.8
vgate_n gn 0 1.8
vgate_p gp 0 0
vnfet dn 0 0.05
vnlvt dnl 0 0.05
vpfet dp 0 1.75
vphvt dph 0 1.75
vplvt dpl 0 1.75
xnfet dn gn 0 0 sky130_fd_pr__nfet_01v8 w=5 l=0.15
xnlvt dnl gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15
xpfet dp gp s s sky130_fd_pr__pfet_01v8 w=5 l=0.15
xphvt dph gp s s sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15
xplvt dpl gp s s sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
op
let nfet = 0.05 / abs(i(vnfet)) * 5
let nlvt = 0.05 / abs(i(vnlvt)) * 5
let pfet = 0.05 / abs(i(vpfet)) * 5
let phvt = 0.05 / abs(i(vphvt)) * 5
let plvt = 0.05 / abs(i(vplvt)) * 5
echo "ronw nfet_01v8 ohm_um $&nfet"
echo "ronw nfet_01v8_lvt ohm_um $&nlvt"
echo "ronw pfet_01v8 ohm_um $&pfet"
echo "ronw pfet_01v8_hvt ohm_um $&phvt"
echo "ronw pfet_01v8_lvt ohm_um $&plvt"
.endc

.end
