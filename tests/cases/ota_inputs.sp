* Input pairs of both OTAs alone at the OTA benches' bias: drain current and slope factor of one input device

* The test adds the kit's models, the temperature and ota_bias.sp.

* SUPPLY AND BIAS
vdd vdd 0 1.8
xbias vdd 0 nb pb cp ota_bias

* HEADER PAIR
* Tail and both inputs as in rail_header_ota, the drains held at the fold voltage (hand model, tt and 27 C)
vrefp refp 0 1.65
vfa fa 0 1.597
vfb fb 0 1.597
xht_1 ht nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xht_2 ht nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh1_1 fa refp ht 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh1_2 fa refp ht 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh2_1 fb refp ht 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xh2_2 fb refp ht 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOOTER PAIR
* Tail and both inputs as in rail_footer_ota, the drains held at the NMOS diodes' voltage (hand model, tt and 27 C)
vrefn refn 0 0.15
vna na 0 0.438
vnr nr 0 0.438
xft_1 ft pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xft_2 ft pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_1 na refn ft vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_2 na refn ft vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_3 na refn ft vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf1_4 na refn ft vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_1 nr refn ft vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_2 nr refn ft vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_3 nr refn ft vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xf2_4 nr refn ft vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* INPUT DEVICES ALONE
* Each source is set to its pair's tail node once the pairs' operating point is known.
vsourcep sourcep 0 1
vgatep gatep 0 1.65
vdrainp drainp 0 1.597
xinp_1 drainp gatep sourcep 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinp_2 drainp gatep sourcep 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsourcen sourcen 0 1
vgaten gaten 0 0.15
vdrainn drainn 0 0.438
xinn_1 drainn gaten sourcen vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn_2 drainn gaten sourcen vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn_3 drainn gaten sourcen vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinn_4 drainn gaten sourcen vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads = 1

* the pairs at their own operating point
op
let id = abs(i(vfa)) * 1e9
echo "header_id_na = $&id"
let id = abs(i(vna)) * 1e9
echo "footer_id_na = $&id"
let tail = v(ht)
alter vsourcep dc = $&tail
let tail = v(ft)
alter vsourcen dc = $&tail

* n Vt from the current's slope, each gate 1 mV either side
dc vgatep 1.649 1.651 1m
let ids = abs(i(vdrainp))
let nvt = 2 / ln(ids[2] / ids[0])
let alone = ids[1] * 1e9
echo "header_alone_na = $&alone"
echo "header_nvt_mv = $&nvt"
dc vgaten 0.149 0.151 1m
let ids = abs(i(vdrainn))
let nvt = 2 / ln(ids[0] / ids[2])
let alone = ids[1] * 1e9
echo "footer_alone_na = $&alone"
echo "footer_nvt_mv = $&nvt"
.endc

.end
