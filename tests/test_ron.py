import os
from pathlib import Path
import re
import subprocess

import klayout.db as db
import pytest

from conftest import ROOT
import pherail

CELL = "array_pfet_01v8_hvt_f40_w5_l0p15"
FINGERS, WIDTH, LENGTH = 40, 5, 0.15

FINGER_DECK = """* one finger of the header array
.lib {library} tt
.temp 27
vsource s 0 1.8
vdrain d 0 1.75
vgate g 0 0
xfinger d g s s sky130_fd_pr__pfet_01v8_hvt w={w} l={l}
.control
op
let ron = 0.05 / i(vdrain)
echo "finger_ohm = $&ron"
.endc
.end
"""


def magic_contact_ohm(kind):
    tech = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/magic/sky130A.tech").read_text()
    extract = tech[tech.index("\nextract"):]
    match = re.search(rf"^\s*contact\s+\S*\b{kind}\b\S*\s+(\d+)", extract, re.M)
    return int(match.group(1)) / 1000


def finger_ohm(folder):
    library = Path(os.environ["PDK_ROOT"], "sky130A/libs.tech/combined/sky130.lib.spice")
    deck = folder / "finger.sp"
    deck.write_text(FINGER_DECK.format(library=library, w=WIDTH, l=LENGTH))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            timeout=300, env=dict(os.environ, OMP_NUM_THREADS="1"))
    return float(re.search(r"finger_ohm = (\S+)", result.stdout).group(1))


def diffusion_contacts_per_net(gds):
    """Diffusion contacts under the source and the drain stripes, counted from the drawn layout."""
    layout = db.Layout()
    layout.read(str(gds))
    kit = pherail.load_kit("sky130")
    top = layout.top_cell()
    region = lambda name: db.Region(top.begin_shapes_rec(layout.layer(*kit.layer(name))))
    cuts = region("licon") & region("diff")
    metal = region("met1").merged()
    texts = db.Texts(top.begin_shapes_rec(layout.layer(*kit.layer("met1_label"))))
    counts = {}
    for port in ("S", "D"):
        marks = db.Texts([t for t in texts.each() if t.string == port])
        net = metal.interacting(marks)
        stripes = region("li").interacting(region("mcon").interacting(net))
        counts[port] = cuts.interacting(stripes).count()
    return counts


def bench_ohm(sim):
    """ron_ohm at tt and 27 C from the output of signoff sim on the array bench."""
    stdout, stderr = sim
    match = re.search(r"array tt temp=27: .*?\bron_ohm=([-+0-9.eE]+)", stdout)
    assert match, f"signoff sim gave no ron_ohm at tt 27 C:\n{stdout}\n{stderr}"
    return float(match.group(1))


def test_array_ron_matches_hand_calculation(tmp_path, array_sim_tt):
    gds = ROOT / "build" / "sky130" / f"{CELL}.gds"
    assert gds.is_file(), f"{gds} is not drawn; run make prims KIT=sky130"

    # HAND CALCULATION
    channel = finger_ohm(tmp_path) / FINGERS
    contacts = diffusion_contacts_per_net(gds)
    contact = magic_contact_ohm("pdc")
    hand = channel + contact / contacts["S"] + contact / contacts["D"]

    # BENCH ON THE EXTRACTED ARRAY
    bench = bench_ohm(array_sim_tt)
    assert abs(bench - hand) / hand < 0.20, f"bench {bench:.3f} Ohm against hand {hand:.3f} Ohm"
