* Header and footer OTAs with mismatch: input offset of each at -40, 27 and 85 C, one sample a run

.include ota_bias.sp

* SUPPLY AND BIAS
* The bias is the rail's reference branch and mirrors in kit devices, without the bias cell.
vdd vdd 0 {vdd}
xbias vdd 0 nb pb cp ota_bias

* OTAS
* As in ota_header.sp and ota_footer.sp: REF at the ladder's taps, OUT held at the pass gates with the
* bleeder alone (hand model, tt and 27 C). A servo moves SNS until the held output takes no current, so
* one operating point gives the offset. Its gain of 1e10 V/A makes a loop gain near 3,000 with the OTAs'
* gm, and the tanh keeps SNS within 100 mV of REF while the operating point is sought.
vrefp refp 0 {vdd - 0.15}
bservop snsp refp v = -0.1 * tanh(1e11 * i(voutp))
voutp outp 0 1.179
xhdr vdd 0 snsp refp nb pb cp outp rail_header_ota

vrefn refn 0 0.15
bservon snsn refn v = -0.1 * tanh(1e11 * i(voutn))
voutn outn 0 0.523
xftr vdd 0 snsn refn pb outn rail_footer_ota

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
* One run per sample keeps the mismatch draw across the three temperatures.
foreach celsius -40 27 85
  option temp=$celsius
  if $celsius = -40
    set tag = m40
  else
    set tag = $celsius
  end

  * offset: SNS less REF at zero output current
  op
  let offset = (v(snsp) - v(refp)) * 1000
  echo "header_offset_{$tag}_mv = $&offset"
  let offset = (v(snsn) - v(refn)) * 1000
  echo "footer_offset_{$tag}_mv = $&offset"
end
.endc

.end
