* Header and footer OTAs with mismatch: input offset of each at -40, 27 and 85 C, one sample a run

.include ota_bias.sp

* SUPPLY AND BIAS
* The bias is the rail's reference branch and mirrors in kit devices, without the bias cell.
vdd vdd 0 {vdd}
xbias vdd 0 nb pb cp ota_bias

* OTAS
* As in ota_header.sp and ota_footer.sp: REF at the ladder's taps, OUT held at the pass gates with the
* bleeder alone (hand model, tt and 27 C).
vrefp refp 0 {vdd - 0.15}
vinp snsp refp 0
voutp outp 0 1.179
xhdr vdd 0 snsp refp nb pb cp outp rail_header_ota

vrefn refn 0 0.15
vinn snsn refn 0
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

  * offset: SNS less REF where the output current crosses zero
  dc vinp -60m 60m 1m
  meas dc vos when i(voutp)=0
  let offset = vos * 1000
  echo "header_offset_{$tag}_mv = $&offset"

  dc vinn -60m 60m 1m
  meas dc vos when i(voutn)=0
  let offset = vos * 1000
  echo "footer_offset_{$tag}_mv = $&offset"
end
.endc

.end
