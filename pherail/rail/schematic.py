import json
import math

from ..cell import Cell, ParamError, Pin
from ..kit import KitError
from ..views.symbol import subcircuit_symbol

NAME = "rail_pair"
PORTS = (
    ("VDD", "supply"), ("VSS", "ground"), ("VDDL", "output"), ("VSSL", "output"),
    ("SNSP", "input"), ("SNSN", "input"), ("STBY", "input"), ("SLEEP", "input"),
    ("TRIM[2]", "input"), ("TRIM[1]", "input"), ("TRIM[0]", "input"),
)
PLANNED = ("sg13g2",)           # kits whose rail pair comes later
PREFIX = {"sky130": "sky130_fd_pr__"}

# CELLS
# Each cell is its ports and its devices, as (instance, role, drain, gate, source, body) on the cell's own nets.
# A role's size is a finger width and a finger count, and each finger is written as an instance of its own.
CELLS = {
    "rail_header_ota": (("VDD", "VSS", "SNS", "REF", "NB", "PB", "CP", "OUT"), (
        ("XHT", "header_tail", "HT", "NB", "VSS", "VSS"),
        ("XH1", "header_input", "FA", "SNS", "HT", "VSS"),
        ("XH2", "header_input", "FB", "REF", "HT", "VSS"),
        ("XHS1", "header_source", "FA", "PB", "VDD", "VDD"),
        ("XHS2", "header_source", "FB", "PB", "VDD", "VDD"),
        ("XHC1", "header_cascode", "DA", "CP", "FA", "VDD"),
        ("XHC2", "header_cascode", "OUT", "CP", "FB", "VDD"),
        ("XHM1", "header_mirror", "DA", "DA", "VSS", "VSS"),
        ("XHM2", "header_mirror", "OUT", "DA", "VSS", "VSS"),
    )),
    "rail_footer_ota": (("VDD", "VSS", "SNS", "REF", "PB", "OUT"), (
        ("XFT", "footer_tail", "FT", "PB", "VDD", "VDD"),
        ("XF1", "footer_input", "NA", "SNS", "FT", "VDD"),
        ("XF2", "footer_input", "NR", "REF", "FT", "VDD"),
        ("XF3", "footer_mirror_n", "NA", "NA", "VSS", "VSS"),
        ("XF4", "footer_mirror_n", "OUT", "NA", "VSS", "VSS"),
        ("XF5", "footer_mirror_n", "NR", "NR", "VSS", "VSS"),
        ("XF6", "footer_mirror_n", "PM", "NR", "VSS", "VSS"),
        ("XF7", "footer_mirror_p", "PM", "PM", "VDD", "VDD"),
        ("XF8", "footer_mirror_p", "OUT", "PM", "VDD", "VDD"),
    )),
    # The reference resistor runs from RR to NB beside the cell, at the top level.
    "rail_bias": (("VDD", "VSS", "RR", "NB", "PB", "CP", "SB", "SBN"), (
        ("XNB", "bias_n", "NB", "NB", "VSS", "VSS"),
        ("XBS", "bias_sink", "PB", "NB", "VSS", "VSS"),
        ("XPB", "bias_p", "PB", "PB", "VDD", "VDD"),
        ("XCS", "cascode_sink", "CP", "NB", "VSS", "VSS"),
        ("XCB", "cascode_bias", "CP", "CP", "VDD", "VDD"),
        # enables, open outside standby
        ("XRS", "reference_switch", "RR", "SBN", "VDD", "VDD"),
        ("XRO", "reference_off", "NB", "SBN", "VSS", "VSS"),
        ("XPO", "bias_p_off", "PB", "SB", "VDD", "VDD"),
        ("XCO", "cascode_off", "CP", "SB", "VDD", "VDD"),
    )),
    "rail_control": (("VDD", "VSS", "VDDL", "VSSL", "STBY", "SLEEP", "TRIM[2]", "TRIM[1]", "TRIM[0]", "PB", "OA1",
                      "OA2", "G1", "G2", "SB", "SBN", "LB", "T2", "T1", "T0", "B0", "B1", "B2"), (
        # bleeder, whose diode sits on VSSL so that its mirror holds across the footer's rise
        ("XBP", "bleeder_source", "BG", "PB", "VDD", "VDD"),
        ("XBD", "bleeder_diode", "BG", "BG", "VSSL", "VSS"),
        ("XBL", "bleeder", "VDDL", "BG", "VSSL", "VSS"),
        ("XBO", "bleeder_off", "BG", "SBN", "VSSL", "VSS"),
        # transmission gates from each amplifier output to its pass gate, closed in standby
        ("XGN1", "gate_pass_n", "G1", "SB", "OA1", "VSS"),
        ("XGP1", "gate_pass_p", "G1", "SBN", "OA1", "VDD"),
        ("XGN2", "gate_pass_n", "G2", "SB", "OA2", "VSS"),
        ("XGP2", "gate_pass_p", "G2", "SBN", "OA2", "VDD"),
        # pass-gate pulls for active and sleep
        ("XPA1", "header_active", "G1", "ACT", "VSS", "VSS"),
        ("XPS1", "header_sleep", "G1", "SLEEPN", "VDD", "VDD"),
        ("XPA2", "footer_active", "G2", "ACTN", "VDD", "VDD"),
        ("XPS2", "footer_sleep", "G2", "SLEEP", "VSS", "VSS"),
        # ladder switch, and the tie that holds the open ladder at VDD (with the switch alone ngspice put its
        # taps at kV in sleep)
        ("XLS", "ladder_switch", "LB", "SB", "VSS", "VSS"),
        ("XLT", "ladder_tie", "LB", "SB", "VDD", "VDD"),
        # trim switches, each shorting its segment while its bit is 0
        ("XST2", "trim_top", "T2", "TRIM[2]", "VDD", "VDD"),
        ("XST1", "trim_top", "T1", "TRIM[1]", "T2", "VDD"),
        ("XST0", "trim_top", "T0", "TRIM[0]", "T1", "VDD"),
        ("XSB0", "trim_bottom", "B0", "TRIMN0", "B1", "VSS"),
        ("XSB1", "trim_bottom", "B1", "TRIMN1", "B2", "VSS"),
        ("XSB2", "trim_bottom", "B2", "TRIMN2", "LB", "VSS"),
        # mode logic, SB high in standby and ACT high in active
        ("XL1N", "logic_n", "SLEEPN", "SLEEP", "VSS", "VSS"),
        ("XL1P", "logic_p", "SLEEPN", "SLEEP", "VDD", "VDD"),
        ("XL2N1", "logic_n", "SBN", "STBY", "SBS", "VSS"),
        ("XL2N2", "logic_n", "SBS", "SLEEPN", "VSS", "VSS"),
        ("XL2P1", "logic_p", "SBN", "STBY", "VDD", "VDD"),
        ("XL2P2", "logic_p", "SBN", "SLEEPN", "VDD", "VDD"),
        ("XL3N", "logic_n", "SB", "SBN", "VSS", "VSS"),
        ("XL3P", "logic_p", "SB", "SBN", "VDD", "VDD"),
        ("XL4N1", "logic_n", "ACTX", "STBY", "VSS", "VSS"),
        ("XL4N2", "logic_n", "ACTX", "SLEEP", "VSS", "VSS"),
        ("XL4P1", "logic_p", "ACS", "STBY", "VDD", "VDD"),
        ("XL4P2", "logic_p", "ACTX", "SLEEP", "ACS", "VDD"),
        ("XL5N", "driver_n", "ACTN", "ACTX", "VSS", "VSS"),
        ("XL5P", "driver_p", "ACTN", "ACTX", "VDD", "VDD"),
        ("XL6N", "driver_n", "ACT", "ACTN", "VSS", "VSS"),
        ("XL6P", "driver_p", "ACT", "ACTN", "VDD", "VDD"),
        ("XL7N0", "logic_n", "TRIMN0", "TRIM[0]", "VSS", "VSS"),
        ("XL7P0", "logic_p", "TRIMN0", "TRIM[0]", "VDD", "VDD"),
        ("XL7N1", "logic_n", "TRIMN1", "TRIM[1]", "VSS", "VSS"),
        ("XL7P1", "logic_p", "TRIMN1", "TRIM[1]", "VDD", "VDD"),
        ("XL7N2", "logic_n", "TRIMN2", "TRIM[2]", "VSS", "VSS"),
        ("XL7P2", "logic_p", "TRIMN2", "TRIM[2]", "VDD", "VDD"),
    )),
}

# TOP LEVEL
# The pass devices, and each cell's instance with the rail pair's nets in the cell's port order
PASS = (
    ("XQ1", "header", "VDDL", "G1", "VDD", "VDD"),
    ("XQ2", "footer", "VSSL", "G2", "VSS", "VSS"),
)
INSTANCES = (
    ("XHDR", "rail_header_ota", ("VDD", "VSS", "SNSP", "REFP", "NB", "PB", "CP", "OA1")),
    ("XFTR", "rail_footer_ota", ("VDD", "VSS", "SNSN", "REFN", "PB", "OA2")),
    ("XBIAS", "rail_bias", ("VDD", "VSS", "RR", "NB", "PB", "CP", "SB", "SBN")),
    ("XCTL", "rail_control", ("VDD", "VSS", "VDDL", "VSSL", "STBY", "SLEEP", "TRIM[2]", "TRIM[1]", "TRIM[0]", "PB",
                              "OA1", "OA2", "G1", "G2", "SB", "SBN", "LB", "T2", "T1", "T0", "B0", "B1", "B2")),
)

# LADDER
# VDD, top trim segments, fixed top, REFP, middle, REFN, fixed bottom, bottom trim segments, switch to VSS
LADDER = (
    ("XRT2", "VDD", "T2", "trim2"), ("XRT1", "T2", "T1", "trim1"), ("XRT0", "T1", "T0", "trim0"),
    ("XRT", "T0", "REFP", "top"), ("XRM", "REFP", "REFN", "middle"), ("XRB", "REFN", "B0", "bottom"),
    ("XRB0", "B0", "B1", "trim0"), ("XRB1", "B1", "B2", "trim1"), ("XRB2", "B2", "LB", "trim2"),
)


def rail(kit="sky130", vdd=1.8, offset=0.150, trim=3, model=None, attempt=None):
    """The rail pair's core at schematic level, sized by the hand model, or one attempt of the rail study."""
    # The model loads numpy, sympy and the device table, so it is imported only when a rail is built.
    from .kitdata import KitDataError
    from .model import KITS, Model, ModelError, attempt_choices

    kit = _check_kit(kit, KITS)
    choices = KITS[kit]
    low, _, high = choices["supply"]
    vdd = _number("vdd", vdd, "V")
    if not low <= vdd <= high:
        raise ParamError(f"vdd {vdd:g} V is out of range for kit {kit}: {low:g} to {high:g} V")
    offset = _number("offset", offset, "V")
    if isinstance(trim, bool) or not isinstance(trim, int) or not 0 <= trim <= 7:
        raise ParamError(f"trim {trim!r} is out of range: a whole code from 0 to 7")

    try:
        if attempt is not None:
            if model is not None:
                raise ParamError("give a model or an attempt, not both")
            model = Model(kit, choices=attempt_choices(kit, attempt))
        model = model or Model(kit)
        design = model.design(vdd, offset, trim)
    except ModelError as error:
        raise ParamError(str(error)) from None
    except KitDataError as error:
        raise KitError(str(error)) from None
    try:
        figures = json.dumps(model.figures(design), indent=1, sort_keys=True) + "\n"
    except (ModelError, KitDataError) as error:
        raise KitError(str(error)) from None
    return Cell(NAME, None, netlist(design, attempt), [Pin(port, "", (), (), direction) for port, direction in PORTS],
                subcircuit_symbol(NAME, [port for port, _ in PORTS], label=f"{kit} {vdd:g} V, {offset * 1000:g} mV at code {trim}"),
                {"kit": kit, "vdd": vdd, "offset": offset, "trim": trim, "design": design, "attempt": attempt},
                {".model.json": figures})


def netlist(design, attempt=None):
    prefix = PREFIX[design.kit]
    choices, sizes, ladder = design.choices, design.sizes, design.ladder
    lines = [f"* {NAME}: written by pherail.rail from the hand model, {design.kit}, vdd {design.vdd:g} V, "
             f"offset {design.offset:g} V at trim code {design.trim}" + (f", attempt {attempt}" if attempt else "")]

    for cell in CELLS:
        lines += cell_subcircuit(design, cell) + [""]

    lines.append(f".subckt {NAME} {' '.join(port for port, _ in PORTS)}")
    for name, role, drain, gate, source, body in PASS:
        lines += mos(design, name, drain, gate, source, body, sizes[role])
    for name, cell, nets in INSTANCES:
        lines.append(f"{name} {' '.join(nets)} {cell}")

    # MILLER CAPACITORS
    # The MIM's top plate goes on the gate, so the bottom plate's parasitic sits on the low-impedance line.
    for name, role, top, bottom in (("XCH", "header_miller", "G1", "VDDL"), ("XCF", "footer_miller", "G2", "VSSL")):
        size = sizes[role]
        lines.append(f"{name} {top} {bottom} {prefix}{size['device']} w={_um(size['w'])} l={_um(size['l'])}")

    # SUPPLY-REJECTION ROUTES
    # Written only where the hand model's choices ask for them, and neither is in the design.
    if "gate_supply" in sizes:
        size = sizes["gate_supply"]
        lines.append(f"XCG G1 VDD {prefix}{size['device']} w={_um(size['w'])} l={_um(size['l'])} m={size['m']}")
    if "line_decap_mim" in sizes:
        mim = sizes["line_decap_mim"]
        lines.append(f"XCD VDDL VSS {prefix}{mim['device']} w={_um(mim['w'])} l={_um(mim['l'])} m={mim['m']}")
        # The study's decap tiles stay one instance, because their mismatch plays no part.
        lines += mos(design, "XMD", "VSS", "VDDL", "VSS", "VSS", sizes["line_decap_mos"], split=False)

    # LADDER AND REFERENCE RESISTOR
    ladder_device = prefix + choices["ladder"]["device"]
    for name, upper, lower, part in LADDER:
        lines.append(f"{name} {upper} {lower} VSS {ladder_device} l={_um(ladder[part + '_length'])}")
    lines.append(f"XRREF RR NB VSS {prefix}{choices['reference']['device']} l={_um(design.reference_length)}")
    lines += [f".ends {NAME}", ""]
    return "\n".join(lines)


def mos(design, name, drain, gate, source, body, size, split=True):
    """Instance lines of one device: one a finger, named NAME_1, NAME_2 and so on, or one line with m= where split
    is false. Each finger has its own source and drain junctions, as drawn with one contact row beyond the gate."""
    extension = design.choices["diffusion"]
    area, perimeter = size["w"] * extension, 2 * (size["w"] + extension)
    names = [name] if size["m"] == 1 or not split else [f"{name}_{k}" for k in range(1, size["m"] + 1)]
    many = "" if split else f" m={size['m']}"
    return [f"{finger} {drain} {gate} {source} {body} {PREFIX[design.kit]}{size['device']} "
            f"w={_um(size['w'])} l={_um(size['l'])}{many} "
            f"ad={_um(area)} as={_um(area)} pd={_um(perimeter)} ps={_um(perimeter)}" for finger in names]


def cell_subcircuit(design, cell):
    """The lines of one cell's subcircuit, from .subckt to .ends, as the rail pair's netlist holds it."""
    ports, devices = CELLS[cell]
    lines = [f".subckt {cell} {' '.join(ports)}"]
    for name, role, drain, gate, source, body in devices:
        lines += mos(design, name, drain, gate, source, body, design.sizes[role])
    return lines + [f".ends {cell}"]


def _um(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def _number(name, value, unit):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParamError(f"{name} {value!r} is not a number in {unit}")
    return float(value)


def _check_kit(kit, kits):
    if kit in kits:
        return kit
    if kit in PLANNED:
        raise KitError(f"kit {kit} has no rail pair yet: the rail pair is designed for {', '.join(sorted(kits))}")
    raise KitError(f"unknown kit {kit!r}: the rail pair is designed for {', '.join(sorted(kits))}")
