* decap capacitance at 1 MHz with VDD across it

* The gate sits at VDD over the grounded source, drain and body, and the
* capacitance is read from the imaginary part of the AC source's current.
vgate g 0 dc {vdd} ac 1
xdecap g 0 decap_nfet_01v8_f8_w5_l5

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
ac lin 1 1meg 1meg
let c = -imag(i(vgate)) / (2 * pi * 1e6) * 1e12
echo "c_pf = $&c"
.endc

.end
