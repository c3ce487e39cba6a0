* ladder tap error across VDD

* Each tap's voltage less its share of the span, over the span, in percent.
* Tap k of eight equal segments sits (8 - k) / 8 of the span above BOT.
vtop top 0 {vdd}
xladder top t1 t2 t3 t4 t5 t6 t7 0 0 ladder_res_xhigh_po_1p41_s8_l20

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
op
let span = v(top)
foreach k 1 2 3 4 5 6 7
  let error = 100 * (v(t$k) / span - (8 - $k) / 8)
  echo "tap_error_pct = $&error"
end
.endc

.end
