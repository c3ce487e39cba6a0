* MIM capacitance between the plates at 1 MHz

* The top plate is driven and the capacitance is read from the imaginary
* part of the AC source's current.
vtop top 0 dc 0 ac 1
xmim top 0 mim_cap_cmim_w36p5_l36p5

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
ac lin 1 1meg 1meg
let c = -imag(i(vtop)) / (2 * pi * 1e6) * 1e12
echo "c_pf = $&c"
.endc

.end
