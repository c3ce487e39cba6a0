# PHERAIL

PHERAIL is a Python library that draws analog layout primitives in klayout.db from a per-kit rule table, and the local power-rail pair built from them. The rail pair is a header PMOS and a footer NMOS that hold an SRAM periphery's local VDD and VSS 150 mV inside the supplies in standby, after the level-controllable local power line of *Low Voltage Circuit Design Techniques for Battery-Operated and/or Giga-Scale DRAM's* (Section III). One source serves SKY130 and IHP SG13G2.

Today the SKY130 rule table and the multi-finger MOS array are built and signed off, and the rail pair on SKY130 is designed at schematic level with its three modes and its trim, sized by a hand model and measured by `signoff` on its schematic. The other primitives, the rail pair's layout and SG13G2 are listed in `signoff/pending`.

## Set-up

Two commands, from the project's root:

```
make prims KIT=sky130     # draws the SKY130 primitives into build/sky130/
make rail KIT=sky130      # writes the rail pair's netlist, pins, symbol and model figures into build/sky130/
make test                 # installs, draws, runs pytest and signoff on every configuration
```

`make setup` installs the package alone (`pip install -e ".[test]"`). `.ci/run` is what CI calls, and it calls `make test`.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the sign-off: DRC, LVS, extraction and the specification rows (`signoff help`) |
| ngspice, Magic, Netgen, KLayout | the simulator, extractor and decks that `signoff` and our benches call |
| `$PDK_ROOT` with `sky130A` | the kit's decks, tech files and models |
| Python 3.11 with `klayout`, `numpy`, `sympy` and `pytest` | the library, the hand model and the tests |

Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, and it is not a sign-off.

## Use

```
pherail prim array --kit sky130 --dev pfet_01v8_hvt --fingers 40 --w 5 --l 0.15 [--name NAME] [--out DIR]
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

The array's cell name is built from the parameters (`array_pfet_01v8_hvt_f40_w5_l0p15` above). A parameter outside the device's range in the rule table gets one line naming the parameter, the value and the range, exit status 2, and no file is written.

## The array

The fingers share one diffusion. Each source and drain stripe has one column of diffusion contacts under a local-interconnect strap and a metal-1 stripe. Source stripes run up to a metal-1 source bus and drain stripes down to a drain bus, each bus one eighth of the array's length tall. The gates are joined on a poly strap above the diffusion, contacted along its length and brought to a metal-1 pad on the left. A tap row below the drain bus holds the body. Ports D, G, S and B are labelled on metal 1.

Signed-off cells are listed in `signoff/prims_sky130.toml`, and `benches/sky130/array.sp` measures them at full gate drive and 50 mV across the channel.

| Cell | Figure | tt | ss | ff |
|---|---|---|---|---|
| `array_pfet_01v8_hvt_f40_w5_l0p15` | `ron_ohm`, worst of -40, 27 and 85 C | 25.3 Ohm | 26.5 Ohm | 51.1 Ohm (see below) |

The figures come from `signoff run signoff/prims_sky130.toml` on 2026-12-20, on the netlist extracted with wiring resistance. About 4.9 Ohm of the tt figure is wiring, nearly all of it in the diffusion contacts (585 Ohm each in Magic's extraction rules). A trial drawing with two contact columns per stripe, run through the same checks that day and not kept, took 1.6 Ohm off at 2.3 times the area.

At ff the kit's `libs.tech/combined` models, which `signoff` simulates, give `pfet_01v8_hvt` at L 0.15 um a bump in on-resistance between W 4 and 6 um, peaking at W 5 um (`benches/sky130/run_hvt_ff_width.sh`). The `libs.tech/ngspice` models show no bump. The locked row `array_ron` is therefore open in `signoff/pending` with a `tool:` reason. tt and ss still gate through our own row `array_ron_tt_ss`, and ff is judged by `python3 -m pherail.checks.array_ron` on `libs.tech/ngspice`, which `make test` runs after `signoff`.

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
| `benches/sky130/` | ngspice decks, the domain load of the rail pair and the device-table decks |
| `signoff/` | configurations, locked limits and the pending list |
| `doc/` | the design review table, the rail study and the hand model's tables |
| `tests/` | pytest, with own inputs in `tests/cases/` |
