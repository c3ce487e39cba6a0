* Footer OTA alone at the standby bias: transconductance, input offset and output reach at -40, 27 and 85 C

.include ota_bias.sp

* SUPPLY AND BIAS
* The bias is the rail's reference branch and mirrors in kit devices, without the bias cell.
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

  * Each crossing below is found by a search over the sweep rather than by meas, whose failure
  * would void the run and take the gm with it. A figure with no crossing is not printed.

  * input offset: SNS less REF where the output current crosses zero
  dc vin -40m 40m 1m
  let current = i(vout)
  let input = v(sns) - v(ref)
  let k = 0
  let last = length(current) - 1
  while k < last
    if current[k] * current[k + 1] <= 0
      let offset = (input[k] - current[k] * (input[k + 1] - input[k]) / (current[k + 1] - current[k])) * 1000
      echo "offset_mv = $&offset"
      break
    end
    let k = k + 1
  end

  * output high with SNS 30 mV over REF: the held voltage at which the output current turns
  alter vin dc = 0.03
  dc vout 0 1.8 10m
  let current = i(vout)
  let output = v(out)
  let k = 0
  let last = length(current) - 1
  while k < last
    if current[k] * current[k + 1] <= 0
      let level = output[k] - current[k] * (output[k + 1] - output[k]) / (current[k + 1] - current[k])
      echo "out_high_v = $&level"
      break
    end
    let k = k + 1
  end
  alter vin dc = 0
end
.endc

.end
