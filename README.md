# PHERAIL

PHERAIL is a Python library that draws analog layout primitives in klayout.db from a per-kit rule table, and the local power-rail pair built from them. The rail pair is a header PMOS and a footer NMOS that hold an SRAM periphery's local VDD and VSS 150 mV inside the supplies in standby, after the level-controllable local power line of *Low Voltage Circuit Design Techniques for Battery-Operated and/or Giga-Scale DRAM's* (Section III). One source serves SKY130 and IHP SG13G2.

Today the SKY130 and SG13G2 rule tables and the multi-finger MOS array on both kits are built and signed off, and the rail pair on SKY130 is designed at schematic level with its three modes and its trim, sized by a hand model and measured by `signoff` on its schematic. The other primitives, the rail pair's layout and the SG13G2 rail pair are listed in `signoff/pending`.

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
pherail rail --kit sky130 --vdd 1.8 --offset 0.150 --trim 3 [--out DIR]
```

```python
cell = pherail.rail("sky130", vdd=1.8, offset=0.150, trim=3)
cell.write("build/sky130")    # rail_pair.spice, .pins.json, .sym and .model.json (no layout yet)
```

The array's cell name is built from the parameters (`array_pfet_01v8_hvt_f40_w5_l0p15` above). A parameter outside the device's range in the rule table gets one line naming the parameter, the value and the range, exit status 2, and no file is written. That covers a device of the other kit (the message lists the kit's devices), a finger narrower or shorter than the table allows, a width off the kit's 5 nm grid, and a finger count or width that puts diffusion past the latch-up reach of the tap row.

A cell name, given or built, holds letters, digits and underscore, at most 239 of them (signoff writes `NAME.schematic.spice`, and a file name stops at 255 bytes), and must differ in more than case from every cell with views in the out folder, since SPICE, netgen and some file systems fold case. `write` puts the new views in place only once all are whole, and on any failure leaves the out folder as it was, removing the folders it made.

## Rule tables

Each kit has one table, `pherail/kits/KIT.toml`, and the drawing code reads nothing else. It holds the GDS layer of every layer drawn, a `[roles]` table that names the kit's layer for each part the code draws (poly, contact, metal 1 with its pin and label layers, and where the kit has them local interconnect and its via and the poly contact implant), the devices with their implants, well, markers and W and L limits, and every rule value with the kit's own rule name. SKY130's rules come from its KLayout deck and Magic's tech file (`licon.1`, `m1.4`, `LU.2`), and SG13G2's from the SG13G2 layout rules as the kit's KLayout deck holds them (`Cnt.a`, `M1.c1`, `NW.c`, `LU.a`).

The kits differ in three ways that the tables carry:

- SKY130 contacts land on local interconnect, which reaches metal 1 through mcon. SG13G2 has no local interconnect, so its `interconnect` role is empty and contacts land on Metal1.
- On SG13G2 an NMOS and an NWell tie take no implant, because Activ outside pSD is n+. A device names an empty implant there.
- A device can carry its own rules in place of the kit's. The thick-oxide PMOS of SG13G2 takes NW.c1 and pSD.i1, whose values are wider than those of the thin-oxide one. A rule that only one kit has (`implant_gate_enclosure`, `marker_diff_enclosure`, `metal1_huge_width`) is left out of the other kit's table and is then not applied.

`pherail/primitives/draw.py` holds the drawing helpers that every primitive shares: boxes on the grid, rows of cuts, the contact stack from diffusion or poly to metal 1, implants, well and markers, and port pins.

## The array

The fingers share one diffusion. Each source and drain stripe has one column of diffusion contacts and a metal-1 stripe, with a local-interconnect strap between them on SKY130. Source stripes run up to a metal-1 source bus and drain stripes down to a drain bus, each bus one eighth of the array's length tall (held under 10 um on SG13G2, whose M1.f asks for 0.6 um of space beyond that). The gates are joined on a poly strap above the diffusion and brought to a metal-1 pad on the left. On SKY130 the strap is contacted along its length under local interconnect. On SG13G2 it is contacted under the pad alone, because the source stripes cross it on Metal1, so the gate sees the strap's poly resistance. For the 40-finger header that is about 490 Ohm from the pad to the far finger (70 squares at the 7 Ohm per square of the kit's salicided `rsil`). Magic's SG13G2 extraction rules give poly no resistance, so this is missing from the extracted netlist, and a bench that switches the gate must add it. A tap row below the drain bus holds the body. Ports D, G, S and B are labelled on metal 1.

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

The other SG13G2 cells are the narrowest finger that the table allows (0.30 um, one contact column, 2 fingers) and the widest (10 um, 4 fingers) of `sg13_lv_nmos` and `sg13_lv_pmos`, and 4 fingers of 2 um of `sg13_hv_nmos` (L 0.45 um) and `sg13_hv_pmos` (L 0.4 um), the thick-oxide devices of the controller's cut-off switches. The last cell, 142 fingers of 10 um of `sg13_lv_pmos`, is as long as the latch-up reach of its tap row allows at that width, so that KLayout's LU.a guards the table's reach in CI. In a scratch run on 2026-12-21, an array of 300 fingers at the widest finger allowed (9.105 um) passed LU.a, and the same array 0.3 um wider, drawn with the refusal switched off, failed it. The deck flagged no LU.b fault on an NMOS array well past the reach, so LU.b is held by the table alone. Every cell passes drc, lvs and pex.

## The rail pair

The rail pair holds VDDL 150 mV below VDD and VSSL 150 mV above VSS in standby, ties the lines to the rails in active and lets them drift in sleep. Its ports are VDD, VSS, VDDL, VSSL, SNSP, SNSN, STBY, SLEEP and TRIM[2:0], in that order in the subcircuit.

| SLEEP | STBY | Mode |
|---|---|---|
| 0 | 0 | active |
| 0 | 1 | standby |
| 1 | x | sleep |

TRIM[2:0] moves both offsets by 10 mV a code, and code 3 gives the offset asked for. The design, the hand model against simulation and the worst figure of each row are in `doc/rail_study_sky130.md`, and the hand model's own tables in `doc/rail_model_sky130.md`, which `make model-doc` rewrites.

`signoff/rail_sky130.toml` holds `rail_pair` with no layout, so `signoff` judges each row on the schematic as the item `ROW/schematic`. Every binding and own row passes there and gates CI. The rows themselves stay open in `signoff/pending` until the layout exists. `pherail rail` also writes the hand model's recovery and controller figures for each corner (`rail_pair.model.json`), which the recovery and controller benches print beside their own.

While designing, `signoff sim signoff/rail_sky130.toml standby --schematic` (or `loop` with `--at iload=0`, `recovery`, `sleep_exit`, `controller`, `leakage`, `psrr`, `trim`, `gate_leakage`) runs one bench. `python3 -m pherail.rail.leakage_sum RUN_DIR` sums the domain's device currents at the standby line voltages of a leakage run, as a second simulation of the domain leakage. The device table behind the hand model is rewritten by `python3 -m pherail.rail.kitdata sky130`, in about 5 minutes.

## Layout of the repository

| Folder | Contents |
|---|---|
| `pherail/` | the library, its command line, the rule tables in `pherail/kits/` and the rail pair in `pherail/rail/` |
| `benches/sky130/`, `benches/sg13g2/` | ngspice decks, the domain load of the rail pair and the device-table decks |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | the design review table, the rail study and the hand model's tables |
| `tests/` | pytest, with own inputs in `tests/cases/` |
