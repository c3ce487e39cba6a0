# PHERAIL

PHERAIL is a Python library that draws analog layout primitives in klayout.db from a per-kit rule table, and the local power-rail pair built from them. The rail pair is a header PMOS and a footer NMOS that hold an SRAM periphery's local VDD and VSS 150 mV inside the supplies in standby, after the level-controllable local power line of *Low Voltage Circuit Design Techniques for Battery-Operated and/or Giga-Scale DRAM's* (Section III). One source serves SKY130 and IHP SG13G2.

Today the SKY130 and SG13G2 rule tables and every primitive on both kits (the multi-finger MOS array, the differential pair, the current mirror, the resistor ladder, the MIM capacitor, the MOS decap and the guard ring with its continuity check) are built and signed off, apart from two SKY130 rows held open by faults in the kit's models and extraction rules (below). The rail pair on SKY130 is designed at schematic level with its three modes and its trim, sized by a hand model and measured by `signoff` on its schematic. The rail pair's layout, the SG13G2 rail pair and the other open items are listed in `signoff/pending`.

## Set-up

From the project's root:

```
make prims KIT=sky130     # draws the SKY130 primitives into build/sky130/
make prims KIT=sg13g2     # draws the SG13G2 primitives into build/sg13g2/
make rail KIT=sky130      # writes the rail pair's netlist, pins, symbol and model figures into build/sky130/
make test                 # installs, draws, runs pytest and signoff on every configuration
```

`make setup` installs the package alone (`pip install -e ".[test]"`). `.ci/run` is what CI calls, and it calls `make test`.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction and the specification rows (`signoff help`) |
| ngspice, Magic, Netgen, KLayout | the simulator, extractor and decks that `signoff` and our benches call |
| `$PDK_ROOT` with `sky130A` and `ihp-sg13g2` | the kits' decks, tech files and models |
| Python 3.11 with `klayout`, `numpy`, `sympy` and `pytest` | the library, the hand model and the tests |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

## Use

```
pherail prim array --kit sky130 --dev pfet_01v8_hvt --fingers 40 --w 5 --l 0.15 [--name NAME] [--out DIR]
pherail prim array --kit sg13g2 --dev sg13_lv_pmos --fingers 40 --w 5 --l 0.13
```

```python
import pherail
cell = pherail.array("sky130", "pfet_01v8_hvt", 40, 5, 0.15)
cell.write("build/sky130")    # NAME.gds, NAME.spice, NAME.pins.json, NAME.sym
```

```
pherail prim pair --kit sky130 --dev nfet_01v8 --w 4 --l 0.5 --style centroid --dummies 2 [--fingers 2]
pherail prim mirror --kit sg13g2 --dev sg13_lv_pmos --ratio 1:8 --l 1 [--w 2]
```

```python
pair = pherail.pair("sky130", "nfet_01v8", 4, 0.5, style="centroid", dummies=2, fingers=2)
mirror = pherail.mirror("sg13g2", "sg13_lv_pmos", "1:8", 1, w=2)
```

```
pherail prim ladder --kit sky130 --dev res_xhigh_po_1p41 --segments 8 --l 20 [--body 50]
pherail prim ladder --kit sg13g2 --dev rhigh --segments 8 --w 0.5 --l 10
pherail prim ladder --kit sky130 --dev res_xhigh_po_1p41 --segments 44.305,22.135,11.05 --name my_ladder
pherail prim resistor --kit sky130 --dev res_xhigh_po_0p35 --l 1589.435
pherail prim mim --kit sg13g2 --w 36.5 --l 36.5
pherail prim decap --kit sky130 --dev nfet_01v8 --fingers 8 --w 5 --l 5
```

```python
ladder = pherail.ladder("sky130", "res_xhigh_po_1p41", 8, 20)     # or a list of lengths, with l left out
mim = pherail.mim("sky130", 31.5, 31.5)
decap = pherail.decap("sg13g2", "sg13_lv_nmos", 8, 5, 5)
```

```
pherail prim pair --kit sg13g2 --dev sg13_lv_nmos --w 4 --l 0.5 --style centroid --dummies 2 --name ea_pair --out build
pherail prim ring --kit sg13g2 --around build/ea_pair.gds --tie ptap        # build/sg13g2/ring_ea_pair_ptap
pherail prim ring --kit sky130 --around build/sky130/ladder_res_xhigh_po_1p41_s8_l20.gds --tie ptap
pherail prim ring --kit sky130 --around build/sky130/mirror_pfet_01v8_r1to8_w2_l1.gds --tie ntap [--cell NAME]
pherail check ring build/sg13g2/ring_ea_pair_ptap.gds [--cell NAME]
```

```python
ring = pherail.ring("sky130", mirror, "ntap")    # a Cell, or a GDS file with its .spice beside it
```

```
pherail rail --kit sky130 --vdd 1.8 --offset 0.150 --trim 3 [--parts] [--attempt NAME] [--out DIR]
```

```python
cell = pherail.rail("sky130", vdd=1.8, offset=0.150, trim=3)
cell.write("build/sky130")    # rail_pair.spice, .pins.json, .sym and .model.json (no layout yet)
```

A cell name is built from the parameters (`array_pfet_01v8_hvt_f40_w5_l0p15`, `pair_nfet_01v8_f2_w4_l0p5_centroid_d2`, `mirror_sg13_lv_pmos_r1to8_w2_l1`, `ladder_res_xhigh_po_1p41_s8_l20`, `ladder_rhigh_s8_w0p5_l10`, `mim_cap_cmim_w36p5_l36p5` and `decap_nfet_01v8_f8_w5_l5` above). A resistor whose width the kit's device sets takes no `_wW`, and a ladder of unequal segments is named by a six-digit digest of its lengths (the three lengths of the example above give `ladder_res_xhigh_po_1p41_s3_df55ac9`, which `--name` replaces). A parameter outside the device's range in the rule table gets one line naming the parameter, the value and the range, exit status 2, and no file is written. That covers a device of the other kit (the message lists the kit's devices), a finger narrower or shorter than the table allows, a width off the kit's 5 nm grid, and a finger count or width that puts diffusion past the latch-up reach of the tap row. The pair also refuses a style other than `centroid` and `interdigitated`, negative dummies and an odd finger count in the centroid style, and the mirror a ratio that is not two whole numbers of at least 1 (`1:0`, `8`, `a:b`, `1:8:2`). The ladder refuses a resistor of the other kit, one segment, a zero or negative segment length and a width on a device that sets its own, the MIM a side or area under the kit's least, and the decap a device that is no MOS of the kit. The ring refuses a missing `--around` file, a file that is not GDS, a GDS with several top cells and no `--cell`, a cell with no `.spice` beside it or no subcircuit of its name there, a cell with shapes on layers that the kit's table lacks (a cell of the other kit), and a tie other than `ptap` and `ntap`.

### Bounds

Every count has an upper bound, so that a typed extra zero gets the one-line refusal above and not a file that fills a disk. The finger and unit counts of the array, the pair and the mirror, and the pair's dummies, are bounded by the latch-up reach of the tap row, and the refusal names the largest count that fits. The others have bounds of their own, which the refusal names:

| Count | Bound |
|---|---|
| decap fingers | 256 |
| ladder segments, as a count or as a list of lengths | 128 |
| straight bodies of a resistor, or of a ladder in all (each segment split at `--body`) | 512 |

A larger decap is tiled from several cells. On this machine on 2026-12-21 every cell at a bound was drawn in under 1 s, of which 0.4 s is the start of Python and the kit table (0.93 s for 256 fingers of 5 um by 5 um `nfet_01v8`, 0.79 s for a ladder of 512 bodies), and the largest file was 2.2 MB.

A cell name, given or built, holds letters, digits and underscore, at most 239 of them (signoff writes `NAME.schematic.spice`, and a file name stops at 255 bytes), and must differ in more than case from every cell with views in the out folder, since SPICE, netgen and some file systems fold case. `write` puts the new views in place only once all are whole, and on any failure leaves the out folder as it was, removing the folders it made.

## Rule tables

Each kit has one table, `pherail/kits/KIT.toml`, and the drawing code reads nothing else. It holds the GDS layer of every layer drawn, a `[roles]` table that names the kit's layer for each part the code draws (poly, contact, metal 1 with its pin and label layers, via 1 and metal 2, and where the kit has them local interconnect and its via and the poly contact implant), the devices with their implants, well, markers and W and L limits, and every rule value with the kit's own rule name. SKY130's rules come from its KLayout deck and Magic's tech file (`licon.1`, `m1.4`, `LU.2`), and SG13G2's from the SG13G2 layout rules as the kit's KLayout deck holds them (`Cnt.a`, `M1.c1`, `NW.c`, `LU.a`). Two electrical values size the buses, metal 1's sheet resistance and each MOS device's `ron_w`, and name their source in the same field (see "Buses").

The kits differ in three ways that the tables carry:

- SKY130 contacts land on local interconnect, which reaches metal 1 through mcon. SG13G2 has no local interconnect, so its `interconnect` role is empty and contacts land on Metal1.
- On SG13G2 an NMOS and an NWell tie take no implant, because Activ outside pSD is n+. A device names an empty implant there.
- A device can carry its own rules in place of the kit's. The thick-oxide PMOS of SG13G2 takes NW.c1 and pSD.i1, and the thick-oxide NMOS pSD.j1, whose values are wider than those of the thin-oxide ones. A rule that only one kit has (`implant_gate_enclosure`, `tap_implant_gate_space`, `marker_diff_enclosure`, `metal1_huge_width`, `metal2_huge_width`) is left out of the other kit's table and is then not applied.

Resistors and the MIM capacitor have tables of their own, `[resistors.NAME]` and `[capacitors.NAME]`. A resistor names its model, its width range (one value where the device fixes it), the layers drawn exactly over each body, the cover layers drawn as one box over every body and head with their enclosures, the contact bars of a head, and its own spaces to another body and to a tap. A capacitor names its bottom metal, insulator, cut and top metal, each metal with its pin and label layers, and its own enclosures and cut sizes. The `[ring]` table names the tap layer, the implant and well of each tie (an ntap takes no implant on SG13G2, where Activ outside pSD is n+), and the spaces that the ring keeps from the ringed cell's shapes, each as a ring layer, the cell's layers, a value and the kit's rule name (`difftap.3`, `nwell.2a`, `poly.9`, `Act.b`, `NW.b1`, `EXTB.c`).

`pherail/primitives/draw.py` holds the drawing helpers that every primitive shares: boxes on the grid, rows of cuts, the contact stack from diffusion or poly to metal 1, cuts to metal 2, the body tap row, implants, well and markers, and port pins.

## Buses

Every metal-1 bus that carries a row's source or drain current is sized by `bus_width` in `pherail/primitives/draw.py`, for the array and for the rows of the pair and the mirror alike. The row's on-resistance is the device's `ron_w` (on-resistance times width at the shortest L) scaled by L over the shortest L and divided by the width of all the row's active fingers. The bus is made wide enough that its end-to-end resistance, metal 1's sheet resistance times its length over its width, stays under 5% of that. The 5% is what the SKY130 header's buses dropped when `array_ron` was signed off (2.19 um along 17.49 um, against 20 Ohm), so the header keeps its buses. The width is then held within two bounds:

- At least metal 1's least width and area, and a via 1 with its metal-1 enclosure (0.32 um on SKY130, 0.29 um on SG13G2), because the centroid pair lands vias on its drain buses.
- At most an eighth of the row, and under 10 um on SG13G2, whose M1.f asks for 0.6 um of space beyond that. The widest arrays in the Makefile were drawn at their tap row's latch-up reach with buses an eighth of the row, and a wider bus would push the tap out of reach.

A row below about 20 Ohm (17.6 Ohm on SG13G2) meets the upper bound and drops more than 5%. Among the signed-off cells these are the SG13G2 header (0.88 Ohm along its bus against 10.4 Ohm, 8.5%) and the 142-finger array. Both headers and the 142-finger array are drawn exactly as before, shape for shape.

The kit tables hold the two values the rule needs. `metal1_sheet_resistance` is the typical corner of each kit's Magic extraction rules. `ron_w` is one 5 um finger of each device at tt and 27 C with 50 mV across it, from `benches/sky130/run_ron_w.sh` and `benches/sg13g2/run_kit_width.sh`, with the gate at 1.8 V on SKY130, 1.2 V on the thin-oxide SG13G2 devices and 3.3 V on the thick-oxide ones. A table that lacks either value fails when a bus is drawn, with the rule and the device named.

The client's cells, by the bounding box of each GDS, before the rule (commit 5cf0a6f) and with it (commit 86083fb), each drawn by `make prims KIT=sky130` and `make prims KIT=sg13g2` and read with klayout.db:

| Cell | Before | After |
|---|---|---|
| `pair_nfet_01v8_f2_w4_l0p5_centroid_d2` | 203.3 um2 | 173.1 um2 |
| `mirror_pfet_01v8_r1to8_w2_l1` | 210.8 um2 | 116.9 um2 |
| `ladder_res_xhigh_po_1p41_s8_l20` | 447.9 um2 | 447.9 um2 |
| `mim_cap_mim_m3_1_w31p5_l31p5` | 1029.0 um2 | 1029.0 um2 |
| `decap_nfet_01v8_f8_w5_l5` | 268.0 um2 | 268.0 um2 |
| `pair_sg13_lv_nmos_f2_w4_l0p5_centroid_d2` | 197.7 um2 | 164.3 um2 |
| `mirror_sg13_lv_pmos_r1to8_w2_l1` | 217.1 um2 | 115.4 um2 |
| `ladder_rhigh_s8_w0p5_l10` | 85.9 um2 | 85.9 um2 |
| `mim_cap_cmim_w36p5_l36p5` | 1483.1 um2 | 1483.1 um2 |
| `decap_sg13_lv_nmos_f8_w5_l5` | 276.6 um2 | 276.6 um2 |

The ladder, the MIMs and the decaps have no buses. No other cell of the two configurations grew. A long-channel mirror off the list (`pherail prim mirror --kit sky130 --dev nfet_01v8 --ratio 2:2 --w 2 --l 8`) fell from 972.3 um2 to 291.2 um2, with buses of 0.32 um in place of 6.6 um. With the lower least bus, the fifth SKY130 array (4 fingers of `pfet_01v8`) no longer sits at its reach: its widest finger is now 13.66 um, against the 13.48 um it is drawn at.

## The array

The fingers share one diffusion. Each source and drain stripe has one column of diffusion contacts and a metal-1 stripe, with a local-interconnect strap between them on SKY130. Source stripes run up to a metal-1 source bus and drain stripes down to a drain bus, each as tall as "Buses" sets for the array's full current. The gates are joined on a poly strap above the diffusion and brought to a metal-1 pad on the left. On SKY130 the strap is contacted along its length under local interconnect. On SG13G2 it is contacted under the pad alone, because the source stripes cross it on Metal1, so the gate sees the strap's poly resistance. For the 40-finger header that is about 490 Ohm from the pad to the far finger (70 squares at the 7 Ohm per square of the kit's salicided `rsil`). Magic's SG13G2 extraction rules give poly no resistance, so this is missing from the extracted netlist, and a bench that switches the gate must add it. A tap row below the drain bus holds the body. Ports D, G, S and B are labelled on metal 1.

Signed-off cells are listed in `signoff/prims_sky130.toml` and `signoff/prims_sg13g2.toml`, and `benches/KIT/array.sp` measures them at full gate drive and 50 mV across the channel.

| Cell | Figure | tt | ss | ff |
|---|---|---|---|---|
| `array_pfet_01v8_hvt_f40_w5_l0p15` | `ron_ohm`, worst of -40, 27 and 85 C | 25.3 Ohm | 26.5 Ohm | 51.1 Ohm (see below) |

The figures come from `signoff run signoff/prims_sky130.toml` on 2026-12-20, on the netlist extracted with wiring resistance. About 4.9 Ohm of the tt figure is wiring, nearly all of it in the diffusion contacts (585 Ohm each in Magic's extraction rules). A trial drawing with two contact columns per stripe, run through the same checks that day and not kept, took 1.6 Ohm off at 2.3 times the area.

The SKY130 array cells were moved onto the shared drawing code without change. Their layouts from the old and the new code were compared layer by layer with an XOR, which was empty for all five cells, and `signoff run signoff/prims_sky130.toml` on 2026-12-21 gave the same extracted netlists, byte for byte, and the same `array_ron` values as the run on the code before the move.

At ff the kit's `libs.tech/combined` models, which `signoff` simulates, give `pfet_01v8_hvt` at L 0.15 um a bump in on-resistance between W 4 and 6 um, peaking at W 5 um (`benches/sky130/run_hvt_ff_width.sh`). The `libs.tech/ngspice` models show no bump. The locked row `array_ron` is therefore open in `signoff/pending` with a `tool:` reason. tt and ss still gate through our own row `array_ron_tt_ss`, and ff is judged by `python3 -m pherail.checks.array_ron` on `libs.tech/ngspice`, which `make test` runs after `signoff`.

### SG13G2

| Cell | Figure | tt | ss | ff |
|---|---|---|---|---|
| `array_sg13_lv_pmos_f40_w5_l0p13` | `ron_ohm`, worst of -40, 27 and 85 C | 11.37 Ohm | 13.25 Ohm | 9.15 Ohm |

The figures come from `signoff run signoff/prims_sg13g2.toml` on 2026-12-21, at VDD 1.2 V on the netlist extracted with wiring resistance. The limit is 30 Ohm, so the least margin is 16.7 Ohm (ss, 85 C). `benches/sg13g2/run_kit_width.sh` runs one finger of each SG13G2 device on the models that `signoff` loads and prints on-resistance times width against finger width (0.3 to 10 um) at every corner and temperature. In its run on 2026-12-21 none of the devices shows a bump like the SKY130 one, and one 5 um finger of `sg13_lv_pmos` gives 2.081 kOhm um at tt and 27 C, which is 10.41 Ohm for 200 um. The extracted array reads 10.81 Ohm there, so about 0.4 Ohm is wiring. Magic's SG13G2 extraction rules give a diffusion contact 17 Ohm (`libs.tech/magic/ihp-sg13g2-extract.tech`), against 585 Ohm on SKY130.

The other SG13G2 cells are the narrowest finger that the table allows (0.30 um, one contact column, 2 fingers) and the widest (10 um, 4 fingers) of `sg13_lv_nmos` and `sg13_lv_pmos`, and 4 fingers of 2 um of `sg13_hv_nmos` (L 0.45 um) and `sg13_hv_pmos` (L 0.4 um), the thick-oxide devices of the controller's cut-off switches. The last cell, 142 fingers of 10 um of `sg13_lv_pmos`, is as long as the latch-up reach of its tap row allows at that width, so that KLayout's LU.a guards the table's reach in CI. In a scratch run on 2026-12-21, an array of 300 fingers at the widest finger allowed (9.105 um) passed LU.a, and the same array 0.3 um wider, drawn with the refusal switched off, failed it. The deck flagged no LU.b fault on an NMOS array well past the reach, so LU.b is held by the table alone. Three more cells are at the narrowest finger, where the smallest islands are: a 1:8 mirror of `sg13_lv_nmos` (L 1 um), an interdigitated pair of `sg13_lv_pmos` (L 0.5 um, one dummy) and a decap of `sg13_hv_nmos` (L 0.45 um). Every cell passes drc, lvs and pex.

In a scratch run on 2026-12-21 (`signoff run --only drc,lvs` on two configurations of our own), every primitive was drawn at the narrowest finger of its table and at one width below 1 um (0.6 um on SKY130, 0.5 um on SG13G2), each at the shortest gate and at L 1 um: arrays of 2 fingers, both pair styles, 1:8 and 2:4 mirrors and decaps of 4 fingers of every MOS device, ladders and resistors of every resistor at its narrowest body and at 0.8 um where the device allows it, the smallest MIMs, and rings around the narrow mirrors and interdigitated pairs. 152 SKY130 cells and 118 SG13G2 cells passed drc and lvs. Before the source stripes were drawn out, a 1:8 `sg13_lv_nmos` mirror at 0.5 um and an interdigitated `sg13_lv_pmos` pair at 0.3 um failed M1.d (9 and 2 markers). With the stripes mended, the first sweep failed pSD.j1 on all four `sg13_hv_nmos` decaps, which the decap's tap now keeps.

## The differential pair and the current mirror

Both cells are rows of units, drawn by `pherail/primitives/units.py`. A unit is one finger on a diffusion island of its own, with a source contact column on one side of the gate and a drain contact column on the other, and every unit of a row sits at the same pitch. We share no diffusion between units. On a shared diffusion a drain region belongs to two neighbouring fingers, so an order that alternates the halves finger by finger cannot be drawn, and the fingers at the ends of a row get other source contacts than the inner ones. With islands every unit has the same diffusion edges, the same contacts and the same wiring up to its stripes, wherever it sits. The cost is area: a 4 um by 0.5 um unit takes a pitch of 1.34 um on SKY130, against 0.78 um on a shared diffusion.

### Placement

- `interdigitated`: one row of 2F units, A B A B ..., where A is half 1 and F the fingers of a half. The row read from the right is the row with the halves exchanged.
- `centroid`: two rows of F units, A B A B ... above B A B A ..., a checkerboard that puts the centroid of both halves at the cell's centre in x and in y. The client's pair, two fingers a half, is the cross-coupled quad. F must be even, because each row holds half of each half.
- Mirror: A input units and B output units in one row, in an order that reads the same from both ends, with the input units spread evenly over each half (1:8 gives B B B B A B B B B). Such an order exists only when at most one of A and B is odd, so a ratio such as 1:3 is refused with 2:6 proposed in its place.
- Dummies: `dummies` dummy units at each end of each row of the pair, and one at each end of the mirror, at the same pitch. Gate, source and drain of a dummy are on the body. Netgen drops them as shorted devices, so the subcircuit lists the two halves only.

### Wiring

- Sources: every source column carries a metal-1 stripe with a column of vias up to a metal-2 plate over its row. A stripe meets the others through metal 2 only, so on a narrow finger it is drawn out along the finger to metal 1's least area (M1.d, 0.09 um2 on SG13G2). The units face the middle of the row with their sources, and a metal-1 bridge between the two middle sources carries the S pin at the row's centre (in a mirror of an odd unit count, the middle unit's source stripe carries it). In the centroid pair a metal-2 strap at the centre joins the two plates. The source network is the same seen from either half, because the row is its own mirror image with the halves exchanged.
- Drains and gates: half 1 (the mirror's input) runs its drains to a metal-1 bus above the row and its gates to a poly strap there, with a metal-1 gate pad on the left. Half 2 (the mirror's output) does the same below the row, with its pad on the right. The lower side is the upper side turned half a turn, so within a row both halves have drain and gate wiring of the same length with the same contacts.
- Centroid pair: metal-2 runners join the rows, half 1 on the left and half 2 on the right, each as long as the other. A body tap lies above and below the cell, joined by metal-1 strips at both sides, and a metal-1 bar from each side strip ties the dummies there. The dummies can't reach the taps directly, because the buses to the runners cross their path.
- Mirror: the input bus runs on over the gate pad, and a riser ties the gates to it.
- Every bus of a row is as tall as "Buses" sets for the current of all the row's units. A row whose tap this pushes past its latch-up reach is refused, with the largest finger count (pair) or unit count (mirror) that fits.

Ports are D1 D2 G1 G2 S B for the pair and IN OUT S B for the mirror, all on metal 1 and in the subcircuit's order.

### Figures

`benches/KIT/pair.sp` forces 20 uA into each half of a diode-connected pair and prints the gate of half 1 less that of half 2. It also steps each source by 1 mV away from its body and prints the gate's shift, which is 1 + gmb/gm. `benches/KIT/mirror.sp` holds the output at the input's voltage and prints the output over the input times the ratio, less one. Each bench measures the client's cell and one more cell, so that both styles and both device types are signed off, the second one against the same limit as an own row.

| Row | Cell | Worst | Where | Limit |
|---|---|---|---|---|
| `pair_offset` | `pair_nfet_01v8_f2_w4_l0p5_centroid_d2` | 7.8e-5 mV | ff, 85 C | +/- 0.1 mV |
| `pair_offset_interdigitated` (own) | `pair_pfet_01v8_f2_w4_l0p5_interdigitated_d2` | -3.2e-7 mV | ff, 85 C | +/- 0.1 mV |
| `mirror_ratio` | `mirror_pfet_01v8_r1to8_w2_l1` | -0.053% | ff, 10 uA, -40 C | +/- 0.5% |
| `mirror_ratio_nmos` (own) | `mirror_nfet_01v8_r2to4_w2_l1` | 0.011% | ff, 10 uA, -40 C | +/- 0.5% |
| `pair_offset` | `pair_sg13_lv_nmos_f2_w4_l0p5_centroid_d2` | 4.7e-4 mV | ff, 85 C | +/- 0.1 mV |
| `pair_offset_interdigitated` (own) | `pair_sg13_lv_pmos_f2_w4_l0p5_interdigitated_d2` | 7.2e-6 mV | ss, 85 C | +/- 0.1 mV |
| `mirror_ratio` | `mirror_sg13_lv_pmos_r1to8_w2_l1` | -0.131% | ff, 10 uA, -40 C | +/- 0.5% |
| `mirror_ratio_nmos` (own) | `mirror_sg13_lv_nmos_r2to4_w2_l1` | 0.026% | ff, 10 uA, -40 C | +/- 0.5% |

The figures come from `signoff run signoff/prims_sky130.toml` and `signoff run signoff/prims_sg13g2.toml` on 2026-12-21, on netlists extracted with wiring resistance, at tt, ss and ff and at -40, 27 and 85 C. Extraction holds no gradients, so the offset is a wiring figure, and it stays near zero because the source network is symmetric. The client's pairs take 173.1 um2 (SKY130) and 164.3 um2 (SG13G2), and the client's mirrors 116.9 um2 and 115.4 um2.

`python3 -m pherail.checks.source_resistance NETLIST` reads a pair's netlist as Magic extracts it, keeps the resistors of the S net, draws each half's 20 uA out of its devices' source terminals and prints the mean rise of each half's sources above the S pin and their difference in Ohm. In the extracted pairs the two halves differ by at most 0.0003 Ohm, against the 4 Ohm that the offset limit allows at 20 uA.

### Planted checks

Each bench was run once with `signoff sim ... --corner tt` on a copy of the project with a deliberate test bug from `faults/` applied, on 2026-12-21. None of these benches' patches is in the configurations' fault lists, so CI does not run them. The ring's fault is, see "The guard ring".

`faults/pair_source_contacts.patch` leaves each half 1 source column with its middle contact only. The added resistance is read from the patched netlist by `pherail.checks.source_resistance`, and the expected offset is 20 uA times that resistance times the bench's own 1 + gmb/gm of half 1, positive for an NMOS pair and negative for a PMOS one. At 27 C:

| Cell | Added resistance | 1 + gmb/gm | Expected | Measured, less the unpatched offset |
|---|---|---|---|---|
| `pair_nfet_01v8_f2_w4_l0p5_centroid_d2` | 88.55 Ohm | 1.2158 | 2.1531 mV | 2.1533 mV |
| `pair_pfet_01v8_f2_w4_l0p5_interdigitated_d2` | 270.38 Ohm | 1.2473 | -6.7448 mV | -6.7469 mV |
| `pair_sg13_lv_nmos_f2_w4_l0p5_centroid_d2` | 7.702 Ohm | 1.1239 | 0.17313 mV | 0.17314 mV |
| `pair_sg13_lv_pmos_f2_w4_l0p5_interdigitated_d2` | 7.674 Ohm | 1.1873 | -0.18223 mV | -0.18225 mV |

Every measured shift lies within 0.03% of the expected one and has its sign. On SG13G2 the added resistance was also computed from the extraction rules. Magic's SG13G2 rules give a diffusion contact 17 Ohm and no diffusion resistance, and each 4 um source column holds 11 contacts, so keeping one adds 17 x 10/11 = 15.45 Ohm to a unit and 7.73 Ohm to a half of two units, against the 7.70 Ohm that the tool reads. On SKY130 the diffusion's own resistance adds to the contacts, and the tool's figure is the only one we have.

`faults/mirror_open_unit.patch` leaves the first output unit's drain off the output bus. The 1:8 mirrors then read -12.51% to -12.54% on SKY130 and -12.52% to -12.60% on SG13G2 at tt over both currents and all three temperatures, against the expected -12.5%. The difference is the mirrors' own error. The 2:4 mirrors read -24.98% to -25.00%, against the expected -25%.

`faults/ladder_taps_swapped.patch` trades the labels of taps T3 and T4, so the layout names the net of tap 4 T3 and the net of tap 3 T4. It was run once, on 2026-12-21, with `signoff sim signoff/prims_KIT.toml ladder --corner tt` on a copy. Both ladders missed `ladder_tap_error` with 6 of 21 values outside, T3 and T4 at each temperature, from -12.49% to 12.51% on SKY130 and -12.50% to 12.50% on SG13G2, against the expected -12.5% at T3 and 12.5% at T4.

## The ladder, the MIM capacitor and the decap

### Ladder

A ladder is a row of straight resistor bodies at one pitch, all starting at the same height, with a dummy body at each end. A segment longer than `--body` (50 um by default) is split into equal straight bodies in series, joined on metal 1 at alternate ends, so the chain runs down the first body, up the second and so on. The chain enters at TOP on the first body's upper head, and each tap Tk is the metal-1 join between the last body of segment k and the first of segment k + 1. Both heads of each dummy are tied to the body port B, so Netgen drops the dummies as shorted devices. A tap row along the bottom of the ladder carries B, which is also the substrate net under the bodies, so the ladders keep `parasitics = "rc"`.

- SKY130 (`res_xhigh_po_0p35` to `res_xhigh_po_5p73`): poly under body and heads, `poly.res` (66/13) over the body alone, whose length is the model's `l`, and one box each of npc, psdm and urpm over the whole ladder (rpm.3 to rpm.5 of the foundry table, as Magic writes them). Each head carries 0.19 um by 2.0 um contact slots (1, 1, 2, 4 or 8 by width) whose inner edge lies on the body's end. Bodies are spaced 0.35 um, set by licon.2c between the slots of neighbouring bodies, and the tap lies 0.48 um from the poly (poly.9, which only Magic checks), with its psdm merged into the ladder's.
- SG13G2 (`rhigh`, width 0.5 to 10 um): PolyRes over the body, GatPoly under the heads alone, SalBlock over each body flush with its ends (Rhi.d fixes it at exactly 0.20 um from the contact bar), and one box each of pSD, nSD and EXTBlock over the whole ladder. The model takes `w`, and the name carries it. Where bodies differ in length, their pitch also keeps Sal.d and Sal.e from the shorter bodies' heads.

Both KLayout decks leave most of these layers unchecked, and a body missing one of them extracts as another device or as none, so LVS is what holds them.

### MIM capacitor

The insulator (capm on SKY130, MIM on SG13G2) is `w` by `l`, and the model's `w` and `l`. The bottom plate (met3, Metal5) encloses it and runs on past its left edge as a tab that carries the BOT pin, and an array of cuts (via3, Vmim) joins the insulator to a top plate (met4, TopMetal1) that carries the TOP pin. TOP comes first in the subcircuit. The deck checks no Vmim rule on SG13G2, so Vmim is held to the TopVia1 rules. A MIM under the kit's least side (1 um, capm.1) or area (1.3 um2, MIM.f) is refused. The MIMs take `parasitics = "c"` in their own `[[cell]]`.

### Decap

One row of fingers on a shared diffusion. Every source and drain region is contacted and carries a metal-1 stripe down to a tap row below the diffusion, so source, drain and body are the port S. The gates meet on a poly strap above, contacted along its whole length under a metal-1 strap that is the port G. The tap keeps the space that both implants and, on SG13G2, pSD.j to the gates need (0.30 um, and 0.40 um from a thick-oxide NMOS gate by pSD.j1).

### Rail parts

`pherail rail --parts`, which `make prims KIT=sky130` runs, also writes the rail pair's passive cells at the sizes that its hand model chooses: `rail_ladder` (nine segments of `res_xhigh_po_1p41`, 44.305 um down to 1353.965 um for the middle), `rail_reference` (`res_xhigh_po_0p35`, 1589.435 um in 32 bodies) and the Miller capacitors `rail_header_miller` and `rail_footer_miller` (31.475 um square). They are signed off in `signoff/prims_sky130.toml` with the other primitives. The hand model sizes each segment as one body with one pair of heads, but the drawn middle segment has 28 bodies, so it carries 27 more head pairs, about 1.3 kOhm or 0.07% of its resistance at tt. That figure is worked from the combined model's terms for `res_xhigh_po_1p41` (136.2 Ohm a head pair, 1477.1 Ohm/um of body and 0.0592 um taken off each body's length) and was not simulated. The rail's layout must take that into account.

### Figures

`benches/KIT/ladder.sp` puts VDD across TOP and BOT and prints `tap_error_pct` once for every tap, so that each tap is judged. `benches/KIT/mim.sp` and `benches/KIT/decap.sp` drive one port with an AC source at 1 MHz (the decap's gate at VDD) and read the capacitance from the imaginary part of that source's current.

| Row | Cell | Worst | Where | Limit | Margin |
|---|---|---|---|---|---|
| `ladder_tap_error` | `ladder_res_xhigh_po_1p41_s8_l20` | 0.0119% | ss, 85 C | +/- 0.1% | 0.088% |
| `mim_capacitance` | `mim_cap_mim_m3_1_w31p5_l31p5` | 2.093 pF | tt | 1.94 to 2.06 pF | open, see below |
| `decap_capacitance` | `decap_nfet_01v8_f8_w5_l5` | 1.596 pF | ss, 85 C | at least 1.5 pF | 0.096 pF |
| `decap_area` | `decap_nfet_01v8_f8_w5_l5` | 268.0 um2 | | at most 360 um2 | 92.0 um2 |
| `ladder_tap_error` | `ladder_rhigh_s8_w0p5_l10` | -8.3e-5% | ff, 85 C | +/- 0.1% | 0.0999% |
| `mim_capacitance` | `mim_cap_cmim_w36p5_l36p5` | 2.013 pF | tt | 1.94 to 2.06 pF | 0.047 pF |
| `decap_capacitance` | `decap_sg13_lv_nmos_f8_w5_l5` | 2.443 pF | ss, 85 C | at least 2.3 pF | 0.143 pF |
| `decap_area` | `decap_sg13_lv_nmos_f8_w5_l5` | 276.6 um2 | | at most 360 um2 | 83.4 um2 |

The figures come from `signoff run signoff/prims_sky130.toml` and `signoff run signoff/prims_sg13g2.toml` on 2026-12-21, on extracted netlists, at tt, ss and ff and at -40, 27 and 85 C where the row names them. The SKY130 ladder's error comes from its model's dependence on the voltage between a body and the substrate under it. With 1.8 V across the ladder the upper segments sit further above the grounded body port than the lower ones, so the segments differ slightly. SG13G2's `rhigh` has almost no such term. The other cells' areas are 447.9 um2 (SKY130 ladder), 85.9 um2 (SG13G2 ladder), 1029 um2 and 1483 um2 (MIMs), and for the rail parts 3975 um2 (`rail_ladder`), 1313 um2 (`rail_reference`) and 1027 um2 for each Miller capacitor. Every cell passes drc, lvs and pex.

The figures were compared once, on 2026-12-21, with the kit's densities and with a second simulation:

- MIM, SKY130: 2.0 fF/um2 and 0.19 fF/um (the densities of the kit's device generator in `libs.tech/magic/sky130A.tcl`) give 2.008 pF for 31.5 um square. The extracted cell reads 2.093 pF, 4.2% above.
- MIM, SG13G2: 1.5 fF/um2 and 0.04 fF/um (`cmim_core` in `libs.tech/ngspice/models/capacitors_mod.lib`) give 2.004 pF for 36.5 um square. The extracted cell reads 2.013 pF, 0.45% above.
- Decap: `signoff sim ... decap --schematic` at tt and 27 C runs the unextracted device and gives 1.582 pF (SKY130) and 2.542 pF (SG13G2). The extracted cells read 1.603 pF and 2.551 pF, 1.4% and 0.4% above, the difference being wiring. Gate area times Cox, 200 um2 with toxe 4.148 nm (SKY130) and toxo 2.2404 nm (SG13G2), gives 1.665 pF and 3.083 pF, of which the model keeps 95% and 82%, because of poly depletion and the inversion layer.

On SKY130 the row `mim_capacitance` is open in `signoff/pending` with a `tool:` reason. Magic's extraction adds 84.9 fF between TOP and BOT. Of that, 81.4 fF is the metal4-over-metal3 overlap rate of its tech file (84.03 aF/um2) times the 969 um2 of the top plate, and the rest is fringe at its edges. Under the top plate lies capm, which is tied to met4 by the via3 array and sits between met4 and met3, and the device model already holds the plates' capacitance, so this coupling is counted twice. SG13G2's extraction adds 3.9 fF between the plates, at the edges of the top plate. `python3 -m pherail.checks.mim_plates`, which `make test` runs after `signoff`, stands in: it runs the same bench at tt on the extracted netlist with its wiring capacitance between the two ports left out, and reads 2.008 pF. We kept the top plate whole over the insulator rather than cut it back to shrink the miscounted area.

## The guard ring

The ring is a closed tap band around a cell, with one row of contacts along its middle and local interconnect (SKY130) and metal 1 over its whole length. Each band is drawn as four sides and four corner squares, and the contacts as one cut in each corner square and rows along the sides. A ptap ring is a p+ tap on the substrate. An ntap ring is an n+ tap in an nwell ring of its own, widened where needed to the kit's least nwell width. The ringed cell becomes an instance, copied from its own GDS, and its subcircuit is read from the `.spice` beside it and written ahead of the ring's.

The ring keeps every space of the kit's `[ring]` table from the ringed cell's shapes. A space holds between the bounding box of the cell's shapes on its layers and the inner edge of the ring's layer, so the hole is a rectangle. The ntap rings are the largest, because two nwells on different nets keep 1.27 um on SKY130 (nwell.2a) and 1.80 um on SG13G2 (NW.b1, which the deck checks on connectivity).

| Ports | When |
|---|---|
| the ringed cell's ports, the ring joined to the one that reaches the substrate | ptap ring around a cell with a p-tap outside any well wired to a port (an NMOS body, a ladder's labelled body) |
| the ringed cell's ports and a last port R | ptap ring around a cell with no such port (a PMOS mirror, a MIM), and every ntap ring |

Magic extracts every p-tap outside a well on both kits into one substrate net, so a ptap ring and the port that already reaches the substrate are one net, and a separate port would fail LVS (design review FR-2). The port is found in the layout by tracing the cell's p-taps outside every well through contacts, local interconnect, metal 1 and metal 2 to a pin. A cell with two such ports is refused. Every port keeps its pin where the ringed cell has it, copied into the ring cell's top cell, and the joined port gets a second pin on the ring. The level above must join the two with metal, because a ring tied to the port only through the substrate guards nothing. A ring around the decap showed why the first pin must stay: its port S carries the sources and drains, and with its only pin on the ring they reached it through the substrate alone, which signoff's lvs refuses.

### Continuity check

`pherail check ring GDS` judges the ring's own shapes, those of the top cell that do not lie wholly inside the bounding box of its instances. It merges the tap, the local interconnect on SKY130 and metal 1, keeping apart shapes that touch only at a corner, and passes only when each is exactly one closed loop whose hole holds the instances' bounding box. Along each cut layer (contacts, and mcon on SKY130) no stretch of the ring's centre line longer than twice the layer's pitch may be bare. It prints one line a layer and a last line `CLOSED` or `FAILED`, and exits 0, 1 or, for a missing or garbled file, a missing cell or a file with no ring, 2. The kit is the one whose tap and metal 1 layers the ring uses, or `--kit`. An open loop prints `OPEN LOOP` and the bare part of a rectangular band around the loop's hull:

```
tap tap 65/44: OPEN LOOP, a gap of 0.410 x 0.410 um at (-2.585, 15.605) um
local interconnect li 67/20: OPEN LOOP, a gap of 0.410 x 0.410 um at (-2.585, 15.605) um
metal 1 met1 68/20: OPEN LOOP, a gap of 0.410 x 0.410 um at (-2.585, 15.605) um
contacts licon 66/44: not judged, as tap is no closed loop
vias mcon 67/44: not judged, as li is no closed loop
ring ring_pair_nfet_01v8_f2_w4_l0p5_centroid_d2_ptap (sky130): FAILED
```

`make prims` draws a ptap ring around each kit's `pair_offset` and `ladder_tap_error` cells, an ntap ring around its `mirror_ratio` cell and a ptap ring around its decap, and runs the check on each, so an open ring fails the build. The fault `ring_open` (`faults/ring_open.patch`, which leaves out the upper left corner square of every band and its cut) is planted by both primitive configurations with no build step, because signoff counts a failed build as no catch. Its command is `make prims KIT=...`, and it must print `OPEN LOOP`, which the check never prints for a closed loop (design review FR-1).

### Figures

| Cell | Area | Ringed cell | Added |
|---|---|---|---|
| `ring_pair_nfet_01v8_f2_w4_l0p5_centroid_d2_ptap` | 232.6 um2 | 173.1 um2 | 59.5 um2 (34%) |
| `ring_ladder_res_xhigh_po_1p41_s8_l20_ptap` | 535.0 um2 | 447.9 um2 | 87.1 um2 (19%) |
| `ring_mirror_pfet_01v8_r1to8_w2_l1_ntap` | 220.3 um2 | 116.9 um2 | 103.4 um2 (88%) |
| `ring_decap_nfet_01v8_f8_w5_l5_ptap` | 361.1 um2 | 268.0 um2 | 93.1 um2 (35%) |
| `ring_pair_sg13_lv_nmos_f2_w4_l0p5_centroid_d2_ptap` | 218.1 um2 | 164.3 um2 | 53.8 um2 (33%) |
| `ring_ladder_rhigh_s8_w0p5_l10_ptap` | 127.0 um2 | 85.9 um2 | 41.1 um2 (48%) |
| `ring_mirror_sg13_lv_pmos_r1to8_w2_l1_ntap` | 259.9 um2 | 115.4 um2 | 144.5 um2 (125%) |
| `ring_decap_sg13_lv_nmos_f8_w5_l5_ptap` | 361.9 um2 | 276.6 um2 | 85.3 um2 (31%) |

The areas are the lvs figures of `signoff run signoff/prims_sky130.toml` and `signoff run signoff/prims_sg13g2.toml` on 2026-12-21. Every ring cell passes drc, lvs and pex there, the SG13G2 deck's LU.a included, and the `ring_open` fault is caught in both. In the check's output in `make prims` the same day, the longest bare stretch of the clean rings is 0.235 to 0.360 um, against at most 0.68 um for contacts and 0.72 um for mcon.

## The rail pair

The rail pair holds VDDL 150 mV below VDD and VSSL 150 mV above VSS in standby, ties the lines to the rails in active and lets them drift in sleep. Its ports are VDD, VSS, VDDL, VSSL, SNSP, SNSN, STBY, SLEEP and TRIM[2:0], in that order in the subcircuit.

| SLEEP | STBY | Mode |
|---|---|---|
| 0 | 0 | active |
| 0 | 1 | standby |
| 1 | x | sleep |

The schematic that `pherail rail` writes is a hierarchy. `rail_pair` holds Q1 and Q2, the ladder, the reference resistor (from RR to NB), the two Miller capacitors and one instance of each of these cells:

| Cell | Ports, in subcircuit order | Nets in `rail_pair` | Devices |
|---|---|---|---|
| `rail_header_ota` | VDD VSS SNS REF NB PB CP OUT | SNS on SNSP, REF on REFP, OUT on OA1 | tail, NMOS input pair, PMOS current sources, PMOS cascodes, NMOS mirror |
| `rail_footer_ota` | VDD VSS SNS REF PB OUT | SNS on SNSN, REF on REFN, OUT on OA2 | tail, PMOS input pair, two NMOS mirrors, PMOS mirror |
| `rail_bias` | VDD VSS RR NB PB CP SB SBN | the same names | reference diode, NMOS sinks, PMOS diode, cascode bias diode, four enables |
| `rail_control` | VDD VSS VDDL VSSL STBY SLEEP TRIM[2] TRIM[1] TRIM[0] PB OA1 OA2 G1 G2 SB SBN LB T2 T1 T0 B0 B1 B2 | the same names | bleeder, transmission gates, gate pulls, ladder switch and tie, trim switches, mode logic |

Each device is written as one instance a finger (`XHM1_1`, `XHM1_2`), never with `m`, because the combined SKY130 models draw one mismatch value an instance and would give an `m=2` device sqrt(2) too much mismatch (design review OR-1). The hand model sizes every device as a finger width and a finger count. The NMOS mirror of the header and the three mirrors of the footer are two fingers of 2 um a side, so that each can be drawn in a common-centroid order, and a switch, pull or logic device wider than 8 um is split into equal fingers (the footer's active pull is four fingers of 8 um). `rail_control` exists as a subcircuit only, and the rail pair's top level is not drawn yet.

### Layout of the cells

`pherail rail --parts`, and so `make prims KIT=sky130`, draws `rail_header_ota`, `rail_footer_ota` and `rail_bias` into `build/sky130/` from the description that writes their subcircuits (`CELLS` in `pherail/rail/schematic.py`) and from the hand model's sizes, so no device table is typed twice. Each cell's `.spice` is its block of `rail_pair.spice`, written by the same function, one instance a finger. `rail_control` stays a subcircuit.

The devices are grouped into primitive cells by their nets:

- two devices on one gate, one of them a diode: a mirror (the amplifiers' mirrors)
- two devices on one gate and one source, with no diode: a matched row, in the mirror's order and with its dummies but no diode (the header's current sources, `pherail.matched(..., sources="common")`)
- two devices on one gate with sources of their own: a matched row whose sources go to two metal-2 plates, each over the half of the diffusion on its drain's side (the header's cascodes, `sources="split"`)
- two devices on one source with different gates: a centroid pair with one dummy at each end of each row
- a diode with several outputs: one mirror row an output, each with as many input units as output units and the spare input units in the smallest row (the bias's 10:6:2 as 6:6 and 4:2)
- any other device: an array (the tails, the bias's PMOS diodes and the enables)

The parts are placed in shelves as wide as the widest part, PMOS first, each into the first shelf with room. Parts that both sit in wells keep the wells' space (nwell.2a), and others the implants' space. A pair and the tail that joins its sources share a shelf only with each other.

Each net takes a vertical track on metal 3, reached by horizontal metal-2 stubs from its ports or by a via stack dropped onto a port under the track. Where one track can't reach every port, the net takes more, each joined to the others through a port that both reach, such as a long row's bus. The internal nets, which carry the amplifiers' nanoamperes, are routed first and the supplies last. A pair's sources go down on metal 3 to the tail, or along metal 2 under their shelf when the tail lies beside the pair. Widths, spaces and cuts come from the rule table, which now holds via2 and metal 3 on both kits. Where a placement can't be routed, a looser one is tried.

Each cell sits in a ptap ring, tied to the NMOS body net by a via stack where that net's track crosses it, and `make prims` runs `pherail check ring` on each. The ports are pins on metal 3 at the top or bottom edge.

| Cell | Area, buses an eighth of the row | Area, buses from `bus_width` | Budget |
|---|---|---|---|
| `rail_header_ota` | 3,676 um2 | 1,795 um2 | 2,000 um2 |
| `rail_footer_ota` | 4,851 um2 | 1,991 um2 | 2,400 um2 |
| `rail_bias` | 4,406 um2 | 1,782 um2 | 2,000 um2 |

Areas include the ring. The first column was drawn before the bus rule of section "Buses" (commit 2545213), the second with it (commit 48ee9b5), both read from the GDS bounding box, and the long-channel rows' buses made up most of the difference. Both versions of all three cells pass drc, lvs and pex (`parasitics = "rc"`) with `signoff run --only drc,lvs,pex` on a configuration of our own that includes `signoff/rail_sky130.limits.toml` (2026-12-21).

TRIM[2:0] moves both offsets by 10 mV a code, and code 3 gives the offset asked for. The design, the hand model against simulation and the worst figure of each row are in `doc/rail_study_sky130.md`, and the hand model's own tables in `doc/rail_model_sky130.md`, which `make model-doc` rewrites.

`signoff/rail_sky130.toml` holds `rail_pair` with no layout, so `signoff` judges each row on the schematic as the item `ROW/schematic`. Every binding and own row passes there and gates CI. The rows themselves stay open in `signoff/pending` until the layout exists. `pherail rail` also writes the hand model's recovery and controller figures for each corner (`rail_pair.model.json`), which the recovery and controller benches print beside their own.

The two OTAs and the bias cell are signed off as cells of their own, from their layouts, with their own rows and benches, which run on each cell as signoff extracts it with resistance and capacitance. Every one of these rows passes there, and `doc/rail_study_sky130.md`, section "OTA and bias cells", compares each with the schematic. Each bench holds its cells without the rest of the rail and sweeps -40, 27 and 85 C inside one run. The OTAs are fed from the rail's reference branch and bias mirrors drawn in kit devices (`benches/sky130/ota_bias.sp`), and the bias cell from its reference resistor:

| Bench | Cell | Figures |
|---|---|---|
| `ota_header`, `ota_footer` | an OTA, REF at the ladder's tap, OUT held at the pass gate's standby voltage | `gm_ns` (output current over SNS less REF, 1 mV either side), `offset_mv` (SNS less REF at zero output current), `out_low_v` or `out_high_v` (the unloaded output with 30 mV of input) |
| `ota_mismatch` | both OTAs | each offset at each temperature, 40 mismatch samples at tt |
| `bias` | `rail_bias` with the reference resistor | the current that it sets in unit copies of each tail, source and the bleeder source, and `unit_na`, each over its unit count |

Their bounds come from the hand model, which prints their derivation under "Bounds of the cells' own rows" in `doc/rail_model_sky130.md`, and `tests/test_cell_bounds.py` holds the configuration to them. The gm row has a least value as well as a most. The header's folded sources give twice the input current a side, so a tail at three times its width starves the cascodes and the gm falls to zero rather than rising past its most value. The fault `header_tail_triple` is judged on that least value.

The stretch row `psrr_1mhz` is missed at ff and 85 C (3.78 dB against 20 dB, 3.72 dB before the schematic was split into fingers). At 1 MHz VDD ripple reaches VDDL through Q1's gm, with the gate held to the line by the Miller capacitor, and through the leakage of the domain's off PMOS, whose gate and body follow VDD. The hand model holds both paths and agrees with the bench within 1.1 dB at every corner (`signoff run signoff/rail_sky130.toml`, 2026-12-21). The supply rejection study in `doc/rail_study_sky130.md` records three attempts at the row, which `pherail rail --attempt gate_mim` (MIMs from Q1's gate to VDD), `--attempt line_decap` (MIM over MOS decap on VDDL) and `--attempt combined` write in place of the design. In their runs of the same day the two with line capacitance meet 20 dB at every corner, but the loop at the lightest load then needs a far smaller OTA current, and the gate takes over 1 ms to leave sleep against the 180 us of `sleep_exit_standby`, so the design keeps none of them. `python3 -m pherail.rail.margins BASE ATTEMPT` compares two `signoff run` folders and says which rows keep less than 90% of their margin.

While designing, `signoff sim signoff/rail_sky130.toml standby --schematic` (or `loop` with `--at iload=0`, `recovery`, `sleep_exit`, `controller`, `leakage`, `psrr`, `trim`, `gate_leakage`, `ota_header`, `ota_footer`, `ota_mismatch`, `bias`) runs one bench. `python3 -m pherail.rail.leakage_sum RUN_DIR` sums the domain's device currents at the standby line voltages of a leakage run, as a second simulation of the domain leakage. The device table behind the hand model is rewritten by `python3 -m pherail.rail.kitdata sky130`, in about 5 minutes.

The recovery and sleep-exit benches take their time steps, and the loop bench its points a decade, from a convergence table in `doc/rail_model_sky130.md`, section "Time steps of the transient and AC benches". `python3 -m pherail.rail.steps build/signoff/rail_sky130/spec build/steps --jobs 8` makes it after a `signoff run` (about 2 minutes on eight cores): it runs each of those decks again at a quarter of its step and exits 1 where a figure moves by 0.01 ns (recovery, exit into active), 0.1 deg (phase margin) or 0.2% (the rest) or more. `pherail/rail/data/steps_sky130.md` holds its output, which `make model-doc` copies into the document. Every bench deck sets ngspice's `num_threads` to 1, because ngspice otherwise runs two OpenMP threads whatever `OMP_NUM_THREADS` holds. With both, `signoff run signoff/rail_sky130.toml` took 1,101 CPU seconds against 1,916 before, and its nine `sleep_exit` runs 114 s against 784 s (2026-12-21, the same machine idle for both, each ngspice run timed).

## Layout of the repository

| Folder | Contents |
|---|---|
| `pherail/` | the library, its command line, the rule tables in `pherail/kits/` and the rail pair in `pherail/rail/` |
| `benches/sky130/`, `benches/sg13g2/` | ngspice decks, the domain load of the rail pair and the device-table decks |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | the design review table, the rail study and the hand model's tables |
| `faults/` | deliberate test bugs, each a patch applied to a copy of the project |
| `tests/` | pytest, with own inputs in `tests/cases/` |
