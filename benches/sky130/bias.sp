* Bias cell alone in standby: the current that it sets in each tail, source and the bleeder, at -40, 27 and 85 C

* SUPPLY AND MODE
vdd vdd 0 {vdd}
vsb sb 0 {vdd}
vsbn sbn 0 0

* The reference resistor sits beside the cell, as in the rail, with the hand model's length.
vref rr rtop 0
xref rtop nb 0 sky130_fd_pr__res_xhigh_po_0p35 l=1589.435
xdut vdd 0 rr nb pb cp sb sbn rail_bias

* LOADS
* Unit devices as the rail draws them, on the cell's NB and PB, each drain held at its node's voltage
* in the rail (hand model, tt and 27 C)
vht ht 0 1.047
xht_1 ht nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xht_2 ht nb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
vhs hs 0 1.597
xhs_1 hs pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhs_2 hs pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vft ft 0 1.121
xft_1 ft pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xft_2 ft pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
vbp bp 0 0.663
xbp_1 bp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_2 bp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_3 bp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_4 bp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_5 bp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_6 bp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_7 bp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_8 bp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbp_9 bp pb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
* ngspice otherwise runs two OpenMP threads, whatever OMP_NUM_THREADS holds
set num_threads = 1
foreach celsius -40 27 85
  option temp=$celsius
  op
  let reference = abs(i(vref)) * 1e9
  echo "reference_na = $&reference"
  let amps = abs(i(vht)) * 1e9
  let unit = amps / 2
  echo "header_tail_na = $&amps"
  echo "unit_na = $&unit"
  let amps = abs(i(vhs)) * 1e9
  let unit = amps / 2
  echo "header_source_na = $&amps"
  echo "unit_na = $&unit"
  let amps = abs(i(vft)) * 1e9
  let unit = amps / 2
  echo "footer_tail_na = $&amps"
  echo "unit_na = $&unit"
  let amps = abs(i(vbp)) * 1e9
  let unit = amps / 9
  echo "bleeder_source_na = $&amps"
  echo "unit_na = $&unit"
end
.endc

.end
