* Footer OTA alone at the standby bias: transconductance, input offset and output reach at -40, 27 and 85 C

.include ota_bias.sp

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
xbias vdd 0 nb pb cp ota_bias

* INPUTS AND OUTPUT
* REF sits at the ladder's bottom tap and SNS a small step from it. OUT is held at Q2's gate with the
* bleeder alone (hand model, tt and 27 C), and its source reads the OTA's output current.
vref ref 0 0.15
vin sns ref 0
vout out 0 0.523
xdut vdd 0 sns ref pb out rail_footer_ota

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
foreach celsius -40 27 85
  option temp=$celsius

  * gm from the output current at SNS 1 mV either side of REF
  dc vin -1m 1m 1m
  let iout = i(vout)
  let gm = (iout[2] - iout[0]) / 2e-3 * 1e9
  echo "gm_ns = $&gm"

  * input offset: SNS less REF where the output current crosses zero
  dc vin -40m 40m 1m
  meas dc vos when i(vout)=0
  let offset = vos * 1000
  echo "offset_mv = $&offset"

  * output high with SNS 30 mV over REF: the held voltage at which the output current turns.
  * The sweep runs upwards, because ngspice's measure misses a crossing in a sweep's first step.
  alter vin dc = 0.03
  dc vout 0 1.8 10m
  meas dc high when i(vout)=0
  echo "out_high_v = $&high"
  alter vin dc = 0
end
.endc

.end
