import argparse
import copy
import dataclasses
import math
import sys
from pathlib import Path

import numpy as np
import sympy as sp

from . import kitdata

CORNERS = ("tt", "ss", "ff")
TEMPS = (-40, 27, 85)
LOADS = (0.0, 100e-9, 1e-6, 10e-6, 100e-6)
K_OVER_Q = 8.617333e-5          # V/K

ROW_STEPS = {"nS": 0.1, "mV": 0.1, "nA": 0.1, "V": 0.001}  # grid of the cells' own bounds

# Rail rows that the cells' own bounds rest on, as signoff/rail_sky130.limits.toml states them
RAIL_LIMITS = {
    "pm_min": 45.0,                 # pm_header, pm_footer and their bleeder rows, deg
    "line_window": (0.120, 0.180),  # every standby row, V
    "controller_standby": 5e-6,     # A
}


class ModelError(Exception):
    """A design request that the hand model can't size or that fails its own targets."""


# DESIGN CHOICES
# Lengths in um, currents in A, capacitance in F. A width written None is sized below.
SKY130 = {
    "supply": (1.62, 1.8, 1.98),
    "step": 0.010,
    "line_cap": 20e-12,
    "header": {"device": "pfet_01v8_hvt", "finger_w": 7.5, "l": 0.15, "multiple": 8},
    "footer": {"device": "nfet_01v8", "finger_w": 2.0, "l": 0.15, "multiple": 8},
    "recovery_aim": 2.5e-9,
    "miller": {"device": "cap_mim_m3_1", "c": 2e-12},
    "ladder": {"device": "res_xhigh_po_1p41", "w": 1.41, "total": 2.4e6},
    "reference": {"device": "res_xhigh_po_0p35", "w": 0.35},
    "bleeder": {"current": 0.4e-6, "ratio": 4},
    "pm_aim": 55.0,
    "pm_sizing": 62.0,          # the model sizes for more, to leave room for its own error
    "offset_aim": 0.015,
    "drop_aim": (0.135, 0.165),
    # Bias mirrors are built of unit devices, each carrying the input-device current.
    "units": {
        "bias_n": ("nfet_01v8", 4, 4, 10),          # reference diode
        "bias_sink": ("nfet_01v8", 4, 4, 6),
        "header_tail": ("nfet_01v8", 4, 4, 2),
        "cascode_sink": ("nfet_01v8", 4, 4, 2),
        "bias_p": ("pfet_01v8", 4, 8, 6),           # PMOS diode
        "header_source": ("pfet_01v8", 4, 8, 2),
        "footer_tail": ("pfet_01v8", 4, 8, 2),
        "bleeder_source": ("pfet_01v8", 4, 8, None),  # as many as the bleeder diode needs
    },
    # role: device, finger w, l, fingers
    "devices": {
        "header_input": ("nfet_01v8", 4, 4, 2),
        "header_cascode": ("pfet_01v8", 4, 1, 4),
        "cascode_bias": ("pfet_01v8", 4, 8, 1),
        "header_mirror": ("nfet_01v8", 2, 8, 2),      # two fingers a side, for a common-centroid order
        "footer_input": ("pfet_01v8", 4, 4, 4),
        "footer_mirror_n": ("nfet_01v8", 2, 8, 2),
        "footer_mirror_p": ("pfet_01v8", 2, 8, 2),
        "bleeder_diode": ("nfet_01v8", 4, 4, 1),
    },
    # Widest finger of a switch, pull or logic device; a wider one is split into equal fingers.
    "control_finger": 8.0,
    # Switches for the next piece, each cut off in standby: active pulls move a pass gate in well
    # under the recovery aim, sleep pulls and bias disables are minimum devices. role: device, l, w
    "pulls": {
        "header_active": ("nfet_01v8", 0.15, 8.0),
        "header_sleep": ("pfet_01v8_hvt", 0.15, 1.0),
        "footer_active": ("pfet_01v8_hvt", 0.15, 32.0),
        "footer_sleep": ("nfet_01v8", 0.15, 1.0),
        "reference_off": ("nfet_01v8", 0.15, 1.0),
        "bias_p_off": ("pfet_01v8_hvt", 0.15, 1.0),
        "cascode_off": ("pfet_01v8_hvt", 0.15, 1.0),
        "bleeder_off": ("nfet_01v8", 0.15, 1.0),
    },
    # Ladder and bias switches, trim switches and the transmission gates that join each amplifier
    # to its pass gate in standby. role: device, l, w
    "switches": {
        "ladder_switch": ("nfet_01v8", 0.15, 4.0),
        "ladder_tie": ("pfet_01v8_hvt", 0.15, 1.0),      # ties the open ladder to VDD outside standby
        "reference_switch": ("pfet_01v8_hvt", 0.15, 2.0),
        "trim_top": ("pfet_01v8_hvt", 0.15, 4.0),        # shorts a segment at the VDD end while its bit is 0
        "trim_bottom": ("nfet_01v8", 0.15, 4.0),
        "gate_pass_n": ("nfet_01v8", 0.15, 1.0),
        "gate_pass_p": ("pfet_01v8_hvt", 0.15, 2.0),
    },
    # Mode logic; the drivers turn the active pulls on and off. role: device, l, w
    "logic": {
        "logic_n": ("nfet_01v8", 0.15, 1.0),
        "logic_p": ("pfet_01v8_hvt", 0.15, 2.0),
        "driver_n": ("nfet_01v8", 0.15, 2.0),
        "driver_p": ("pfet_01v8_hvt", 0.15, 4.0),
    },
    "trim_bits": 3,
    "pull_aim": 1.0e-9,
    # Supply-rejection routes, none of them in the design: MIMs from Q1's gate to VDD, and tiles
    # of MIM over MOS decap on VDDL. A tile is one MIM over the gate of four 8-finger decaps.
    "gate_supply_mims": 0,          # each the size of a Miller capacitor
    "line_decap": {"tiles": 0, "mim_side": 31.475, "mos": ("nfet_01v8", 5.0, 5.0, 32),
                   "mos_ff_per_um2": 7.91},   # 1.582 pF of an unextracted 200 um2 decap, tt, 27 C
    "rejection_frequency": 1e6,
    # The bench's load: 75 inverters whose input is high leave their off PMOS between VDDL and VDD.
    "domain": {"device": "pfet_01v8_lvt", "w": 2.0, "l": 0.35, "count": 75},
    "junction_ff_per_um": 0.55,  # drain junction and overlap, from the model cards' cjs and cgdo
    "diffusion": 0.29,          # um of source or drain beyond a gate, for the netlist's junctions
    "overlap_ff_per_um": 0.3,
}

KITS = {"sky130": SKY130}

# SUPPLY-REJECTION ATTEMPTS
# Each is the design's choices with these changes, sized by the model as the design is: the input
# current for the phase-margin aim and Q1 for the recovery aim. The header pull is widened where the
# model's pull-drive table asks for it, and the decap attempt takes a slower recovery aim, since the
# header cascode leaves saturation at ff and 85 C with more than 64 of Q1's fingers. None of them
# is the design.
ATTEMPTS = {
    "sky130": {
        "gate_mim": {"gate_supply_mims": 4, ("pulls", "header_active"): ("nfet_01v8", 0.15, 36.0)},
        "line_decap": {("line_decap", "tiles"): 22, "recovery_aim": 2.8e-9},
        "combined": {"gate_supply_mims": 4, ("pulls", "header_active"): ("nfet_01v8", 0.15, 36.0),
                     ("line_decap", "tiles"): 14},
    },
}


def attempt_choices(kit, name):
    """The design's choices with one attempt's changes, as a copy."""
    attempts = ATTEMPTS.get(kit, {})
    if name not in attempts:
        known = ", ".join(sorted(attempts)) or "none"
        raise ModelError(f"no supply-rejection attempt {name!r} for kit {kit}: the attempts are {known}")
    choices = copy.deepcopy(KITS[kit])
    for key, value in attempts[name].items():
        *path, last = key if isinstance(key, tuple) else (key,)
        node = choices
        for part in path:
            node = node[part]
        node[last] = value
    return choices


def width(size):
    """Total width in um of a size of m fingers."""
    return size["w"] * size["m"]


def _thermal(temp):
    return K_OVER_Q * (temp + 273.15)


# SYMBOLIC MODEL
s = sp.Symbol("s")
gm_ota, r1, c1, cc, gm2, r2, cl = sp.symbols("g_m_ota R_1 C_1 C_c g_m2 R_2 C_L", positive=True)
h_ota = sp.Symbol("H")
v_in, v_g, v_o = sp.symbols("v_in v_g v_o")

# Gate node (OTA output, Miller capacitor to the line) and line node (pass device drain, load).
# The OTA raises the gate when the sensed line rises; the pass device then feeds the line less.
gate_node = sp.Eq(gm_ota * h_ota * v_in, v_g * (1 / r1 + s * c1) + (v_g - v_o) * s * cc)
line_node = sp.Eq(-gm2 * v_g, v_o * (1 / r2 + s * cl) + (v_o - v_g) * s * cc)
_solved = sp.solve([gate_node, line_node], [v_g, v_o], dict=True)[0]
LOOP_GAIN = sp.simplify(-_solved[v_o] / v_in)
_loop = sp.lambdify((s, gm_ota, h_ota, r1, c1, cc, gm2, r2, cl), LOOP_GAIN, "numpy")

# Supply rejection of VDDL at one frequency, VDD carrying a unit ripple. The gate node holds the Miller
# capacitor to the line, Q1's gate and any gate-to-VDD capacitor to VDD, junctions to VSS and the OTA,
# which sees the line against a tap that follows VDD. The line node holds Q1's gm and gds, the domain's
# off PMOS (source on VDDL, gate and body on VDD), the bleeder and the line capacitance.
gm_p, gds_p, g_src, g_gb, g_bl, g_o = sp.symbols("g_m_pass g_ds_pass g_src g_gb g_bl g_o", positive=True)
c_q, c_gv, c_g0, c_line = sp.symbols("C_q C_gv C_g0 C_line", positive=True)
i_ota, k_tap = sp.symbols("Y_ota k_tap")
v_l = sp.Symbol("v_l")
rejection_gate = sp.Eq(s * cc * (v_g - v_l) + s * (c_q + c_gv) * (v_g - 1) + (s * c_g0 + g_o) * v_g,
                       i_ota * (v_l - k_tap))
rejection_line = sp.Eq(s * c_line * v_l + s * cc * (v_l - v_g) + g_src * v_l + g_bl * v_l,
                       gm_p * (1 - v_g) + gds_p * (1 - v_l) + g_gb)
_rejection = sp.solve([rejection_gate, rejection_line], [v_g, v_l], dict=True)[0]
GATE_RIPPLE, LINE_RIPPLE = _rejection[v_g], _rejection[v_l]
_ripples = sp.lambdify((s, cc, c_q, c_gv, c_g0, g_o, i_ota, k_tap, c_line, gm_p, gds_p, g_src, g_gb, g_bl),
                       (GATE_RIPPLE, LINE_RIPPLE), "numpy")

# Ladder: a fixed segment F and the trim segments' weight W(c) at each end, the middle M between the taps.
# A trim segment is shorted by its switch while its bit is 0, so W(c) holds the switch resistances too.
vdd_s, fixed_s, weight_s, middle_s, other_s = sp.symbols("V_DD F W M F_o", positive=True)
TAP_DISTANCE = vdd_s * (fixed_s + weight_s) / (fixed_s + weight_s + middle_s + other_s)
_tap_distance = sp.lambdify((vdd_s, fixed_s, weight_s, middle_s, other_s), TAP_DISTANCE, "numpy")

# Offset of a line from its matched pairs, each referred to the input by its gm ratio.
avt_s, area_s, ratio_s = sp.symbols("A_VT WL g_ratio", positive=True)
PAIR_SIGMA = avt_s / sp.sqrt(area_s) * ratio_s

# Recovery of a line into the domain, to 2 % of VDD.
ron_s, dv_s, band_s, ion_s = sp.symbols("R_on dV V_band I_on", positive=True)
# The pull takes the gate across its swing and couples the Miller capacitor's share of it onto the line,
# which then charges through the pass device into the line and the Miller capacitor together.
swing_s = sp.Symbol("V_swing", positive=True)
KICK = cc / (cl + cc) * swing_s
RECOVERY_RC = ron_s * (cl + cc) * sp.log(dv_s / band_s)
RECOVERY_CDV = (cl + cc) * (dv_s - band_s) / ion_s


@dataclasses.dataclass
class Condition:
    corner: str
    temp: int

    def __str__(self):
        return f"{self.corner} {self.temp} C"


@dataclasses.dataclass
class Design:
    kit: str
    vdd: float
    offset: float
    trim: int
    choices: dict
    sizes: dict = dataclasses.field(default_factory=dict)
    ladder: dict = dataclasses.field(default_factory=dict)
    input_current: float = 0.0
    reference_length: float = 0.0


class Model:
    def __init__(self, kit="sky130", data=None, choices=None):
        if kit not in KITS:
            raise ModelError(f"the hand model has no design for kit {kit}: it has {', '.join(sorted(KITS))}")
        self.kit = kit
        self.choices = KITS[kit] if choices is None else choices
        self.data = data if data is not None else kitdata.load(kit)

    # SIZING

    def design(self, vdd=1.8, offset=0.150, trim=3):
        choices = self.choices
        design = Design(self.kit, vdd, offset, trim, choices)
        design.ladder = self.ladder(vdd, offset, trim)
        sizes = design.sizes

        # Ladder segments at tt from the ladder device's own sheet and head resistance
        if self.data.table.get("ladder_resistor", {}).get("device") != choices["ladder"]["device"]:
            raise ModelError(f"device table {self.data.path} has no ladder resistor data for {choices['ladder']['device']}")
        resistor = self.data.ladder_resistor("tt", 27)
        ladder = design.ladder
        segments = {"top": ladder["fixed_top"], "bottom": ladder["fixed_bottom"], "middle": ladder["middle"]}
        segments.update({f"trim{bit}": ladder["trim_unit"] * 2 ** bit for bit in range(choices["trim_bits"])})
        for part, count in segments.items():
            ohms = count * ladder["unit_ohm"] - resistor.r_end
            ladder[part + "_length"] = round(ohms / resistor.r_sq * choices["ladder"]["w"] / 0.005) * 0.005

        # Every size is a finger width w and a finger count m, and the netlist writes one instance a finger,
        # because the kit's mismatch model draws an instance with m > 1 once.
        for role, (device, w, l, fingers) in choices["devices"].items():
            sizes[role] = {"device": device, "w": w, "l": l, "m": fingers}
        diode = sizes["bleeder_diode"]
        sizes["bleeder"] = dict(diode, m=diode["m"] * choices["bleeder"]["ratio"])
        for group in ("pulls", "switches", "logic"):
            for role, (device, l, w) in choices[group].items():
                fingers = math.ceil(w / choices["control_finger"] - 1e-9)
                sizes[role] = {"device": device, "w": round(w / fingers, 3), "l": l, "m": fingers}

        # Pass devices from the recovery aim at ss and the slowest temperature
        for role in ("header", "footer"):
            part = choices[role]
            ron_w = max(self.data.ron_w(part["device"], "ss", temp, part["finger_w"]) for temp in TEMPS)
            line = self.line_capacitance("vddl" if role == "header" else "vssl", "ss")
            width = math.log(0.150 / (0.02 * vdd)) * ron_w * line / choices["recovery_aim"]
            fingers = part["multiple"] * math.ceil(width / part["finger_w"] / part["multiple"])
            sizes[role] = {"device": part["device"], "w": part["finger_w"], "l": part["l"], "m": fingers}

        # Miller capacitors from the kit's MIM density at tt
        mim = self.data.mim("tt")
        side = _square_side(choices["miller"]["c"], mim.c_area * 1e-15, mim.c_perimeter * 1e-15)
        for role in ("header_miller", "footer_miller"):
            sizes[role] = {"device": choices["miller"]["device"], "w": side, "l": side, "m": 1}
        if choices["gate_supply_mims"] > 0:
            sizes["gate_supply"] = {"device": choices["miller"]["device"], "w": side, "l": side,
                                    "m": choices["gate_supply_mims"]}
        decap = choices["line_decap"]
        if decap["tiles"] > 0:
            device, w, l, fingers = decap["mos"]
            sizes["line_decap_mim"] = {"device": choices["miller"]["device"], "w": decap["mim_side"],
                                       "l": decap["mim_side"], "m": decap["tiles"]}
            sizes["line_decap_mos"] = {"device": device, "w": w, "l": l, "m": decap["tiles"] * fingers}

        # Input-device current: the largest that keeps the phase-margin aim at the bleeder alone
        design.input_current = self._largest_current(design)
        self._size_bias(design)

        # Amplifier headroom at the end codes, which sets the offsets that the rail pair can give
        least = self.headroom(design)
        if least[0] < 0:
            low, high = self.offset_range(design)
            raise ModelError(f"offset {offset:g} V is out of range at vdd {vdd:g} V and trim {trim}: {_range_text(low, high)} "
                             f"V, since the {least[1]} leaves saturation at {least[2]} {least[3]} C, code {least[4]}")
        return design

    def at_code(self, design, code):
        """The design with its trim pins set to another code."""
        ladder = self._at_ladder_code(design.ladder, design.vdd, code)
        return dataclasses.replace(design, offset=design.vdd - ladder["tap_top"], trim=code, ladder=ladder)

    def headroom(self, design):
        """(margin, device, corner, temp, code) of the least saturation margin over corners, temperatures and codes 0 and 7."""
        return worst(self._headroom_rows(design), key=lambda row: row[0])

    def _headroom_rows(self, design):
        rows = []
        for code in (0, 7):
            trial = self.at_code(design, code)
            for corner in CORNERS:
                for temp in TEMPS:
                    rows += [(margin, name, corner, temp, code)
                             for name, _, _, margin in self.saturation(trial, Condition(corner, temp))]
        return rows

    def offset_range(self, design):
        """Offsets at the design's trim code that both the ladder and the amplifiers can give, to 1 mV."""
        step, trim, vdd = self.choices["step"], design.trim, design.vdd
        ladder_low, ladder_high = step, vdd / 2

        def works(offset):
            try:
                trial = dataclasses.replace(design, offset=offset, ladder=self.ladder(vdd, offset, trim))
            except ModelError:
                return False
            return self.headroom(trial)[0] >= 0

        anchor = min(max(design.offset, ladder_low), ladder_high)
        if not works(anchor):
            anchor = 0.150
            if not ladder_low <= anchor <= ladder_high or not works(anchor):
                raise ModelError(f"no offset leaves the amplifiers headroom at vdd {vdd:g} V and trim {trim}")
        ends = []
        for inside, outside in ((anchor, ladder_low), (anchor, ladder_high)):
            if works(outside):
                ends.append(outside)
                continue
            while abs(outside - inside) > 0.0005:
                middle = (inside + outside) / 2
                inside, outside = (middle, outside) if works(middle) else (inside, middle)
            ends.append(inside)
        return tuple(ends)

    def ladder(self, vdd, offset, trim, _checking=False):
        """Segments of the ladder in units of VDD / step, sized so that code `trim` gives `offset` at both taps.

        The trim unit is chosen to hold the step error of every code least, since shorting segments
        also shortens the ladder.
        """
        choices = self.choices
        step, bits = choices["step"], choices["trim_bits"]
        units = vdd / step
        unit = choices["ladder"]["total"] / units
        switch = self._switch_units(unit)
        distance = units * offset / vdd
        middle = units - 2 * distance

        codes = np.arange(2 ** bits)
        trial = np.linspace(0.5, 2.5, 2001)[:, None]
        top, bottom = (self._weights(trial, codes, switch, side) for side in ("top", "bottom"))
        worst_error = np.zeros(trial.shape[0])
        for near, far in ((top, bottom), (bottom, top)):
            length = distance + near - near[:, trim:trim + 1]
            other = distance + far - far[:, trim:trim + 1]
            error = vdd * length / (length + other + middle) - offset - step * (codes - trim)
            worst_error = np.maximum(worst_error, np.abs(error).max(axis=1))
        trim_unit = float(trial[int(np.argmin(worst_error)), 0])

        weights = {side: self._weights(trim_unit, codes, switch, side) for side in ("top", "bottom")}
        fixed = {side: distance - weights[side][trim] for side in weights}
        if min(fixed.values()) < 1 - 1e-9 or middle < 1 - 1e-9:
            if not _checking:
                low, high = self.ladder_range(vdd, trim)
                raise ModelError(f"offset {offset:g} V is out of range for the ladder at vdd {vdd:g} V and trim {trim}: "
                                 f"{_range_text(low, high)} V")
            raise ModelError("out of range")
        ladder = {"units": units, "unit_ohm": unit, "trim_unit": trim_unit, "switch": switch,
                  "fixed_top": fixed["top"], "fixed_bottom": fixed["bottom"], "middle": middle,
                  "weights_top": [float(v) for v in weights["top"]], "weights_bottom": [float(v) for v in weights["bottom"]],
                  "worst_step_error": float(worst_error.min())}
        return self._at_ladder_code(ladder, vdd, trim)

    def ladder_range(self, vdd, trim):
        """Least and greatest offset, to 1 mV, that leave every ladder segment at least one unit long."""
        def fits(offset):
            try:
                self.ladder(vdd, offset, trim, _checking=True)
            except ModelError:
                return False
            return True

        step = self.choices["step"]
        inside = next((offset for offset in np.arange(step, vdd / 2, step) if fits(offset)), None)
        if inside is None:
            raise ModelError(f"no offset fits the ladder at vdd {vdd:g} V and trim {trim}")
        low, high = 0.0, inside
        while high - low > 0.0005:
            middle = (low + high) / 2
            low, high = (low, middle) if fits(middle) else (middle, high)
        least = high
        low, high = inside, vdd / 2
        while high - low > 0.0005:
            middle = (low + high) / 2
            low, high = (middle, high) if fits(middle) else (low, middle)
        return float(least), float(low)

    def _at_ladder_code(self, ladder, vdd, code):
        top = ladder["fixed_top"] + ladder["weights_top"][code]
        bottom = ladder["fixed_bottom"] + ladder["weights_bottom"][code]
        total = top + bottom + ladder["middle"]
        return dict(ladder, code=code, top=top, bottom=bottom, total=total,
                    tap_top=vdd - float(_tap_distance(vdd, ladder["fixed_top"], ladder["weights_top"][code],
                                                      ladder["middle"], bottom)),
                    tap_bottom=float(_tap_distance(vdd, ladder["fixed_bottom"], ladder["weights_bottom"][code],
                                                   ladder["middle"], top)))

    def ladder_taps(self, design, code):
        """(tap_top, tap_bottom) of the design's ladder at a trim code, at tt and 27 C."""
        ladder = self._at_ladder_code(design.ladder, design.vdd, code)
        return ladder["tap_top"], ladder["tap_bottom"]

    def _weights(self, trim_unit, codes, switch, side):
        """Units between a fixed segment and its rail for each code: trim segments whose bit is 1, switches whose bit is 0."""
        weight = 0 * codes + 0 * np.asarray(trim_unit, dtype=float)
        for bit in range(self.choices["trim_bits"]):
            on = (codes >> bit) & 1
            weight = weight + np.where(on, trim_unit * 2 ** bit, switch[side])
        if side == "bottom":
            weight = weight + switch["ladder"]
        return weight

    def _switch_units(self, unit_ohm, corner="tt", temp=27):
        """On-resistance of the trim switches and the ladder switch, in ladder units."""
        switches = self.choices["switches"]
        result = {}
        for key, role in (("top", "trim_top"), ("bottom", "trim_bottom"), ("ladder", "ladder_switch")):
            device, _, w = switches[role]
            result[key] = self.data.ron_w(device, corner, temp, min(w, 10)) / w / unit_ohm
        return result

    def trim_table(self, design):
        """(code, VDD minus top tap, bottom tap, and the step error of each) for every code, at tt and 27 C."""
        step, vdd = self.choices["step"], design.vdd
        base_top, base_bottom = self.ladder_taps(design, design.trim)
        rows = []
        for code in range(2 ** self.choices["trim_bits"]):
            top, bottom = self.ladder_taps(design, code)
            nominal = step * (code - design.trim)
            rows.append((code, vdd - top, bottom, (base_top - top) - nominal, (bottom - base_bottom) - nominal))
        return rows

    def resistor_length(self, device_w, ohms, corner="tt", temp=27):
        resistor = self.data.resistor(corner, temp)
        return (ohms - resistor.r_end) / resistor.r_sq * device_w

    def _largest_current(self, design):
        aim = self.choices["pm_sizing"]
        low, high = 0.5e-9, 200e-9
        if self._worst_margin(design, low)[0] < aim:
            raise ModelError(f"no input current reaches {aim:g} degrees at the bleeder alone")
        for _ in range(20):
            middle = math.sqrt(low * high)
            if self._worst_margin(design, middle)[0] >= aim:
                low = middle
            else:
                high = middle
        return low

    def _worst_margin(self, design, current):
        trial = dataclasses.replace(design, input_current=current)
        self._size_bias(trial)
        margins = [(self.phase_margin(trial, Condition(corner, temp), 0.0, loop)[0], corner, temp, loop)
                   for corner in CORNERS for temp in TEMPS for loop in ("header", "footer")]
        return worst(margins, key=lambda row: row[0])

    def _size_bias(self, design):
        """Unit counts of the bias mirrors and the reference resistor for the chosen input current."""
        choices, sizes = self.choices, design.sizes
        current = design.input_current
        bleeder_diode = choices["bleeder"]["current"] / choices["bleeder"]["ratio"]
        for role, (device, w, l, units) in choices["units"].items():
            if units is None:
                units = max(1, round(bleeder_diode / current))
            sizes[role] = {"device": device, "w": w, "l": l, "m": units, "units": units}

        # Reference resistor for the reference current at tt and 27 C
        diode = sizes["bias_n"]
        reference = diode["units"] * current
        vgs = self.data.weak(diode["device"], diode["l"], "tt", 27, reference * diode["l"] / width(diode)).vgs
        ohms = (design.vdd - vgs) / reference
        design.reference_length = round(self.resistor_length(choices["reference"]["w"], ohms) / 0.005) * 0.005

    # OPERATING POINT

    def currents(self, design, condition):
        """Branch currents at a corner and temperature, from the reference resistor down the mirrors."""
        sizes, choices = design.sizes, self.choices
        corner, temp = condition.corner, condition.temp
        resistor = self.data.resistor(corner, temp)
        ohms = resistor.r_sq * design.reference_length / choices["reference"]["w"] + resistor.r_end
        diode = sizes["bias_n"]

        def error(amps):
            vgs = self.data.weak(diode["device"], diode["l"], corner, temp, amps * diode["l"] / width(diode)).vgs
            return (design.vdd - vgs) / ohms - amps

        low, high = 1e-9, design.vdd / ohms
        for _ in range(60):
            middle = math.sqrt(low * high)
            if error(middle) > 0:
                low = middle
            else:
                high = middle
        reference = low
        unit_n = reference / diode["units"]
        unit_p = unit_n * sizes["bias_sink"]["units"] / sizes["bias_p"]["units"]
        amps = {"reference": reference, "bias_sink": unit_n * sizes["bias_sink"]["units"],
                "header_tail": unit_n * sizes["header_tail"]["units"],
                "cascode_bias": unit_n * sizes["cascode_sink"]["units"],
                "footer_tail": unit_p * sizes["footer_tail"]["units"],
                "header_source": unit_p * sizes["header_source"]["units"],
                "bleeder_diode": unit_p * sizes["bleeder_source"]["units"]}
        amps["header_input"] = amps["header_tail"] / 2
        amps["header_cascode"] = amps["header_source"] - amps["header_input"]
        amps["footer_input"] = amps["footer_tail"] / 2
        amps["bleeder"] = amps["bleeder_diode"] * width(sizes["bleeder"]) / width(sizes["bleeder_diode"])
        resistor_ladder = self.data.ladder_resistor(corner, temp)
        ladder_ohms = design.ladder["total"] * design.ladder["unit_ohm"] * resistor_ladder.r_sq / self.data.ladder_resistor("tt", 27).r_sq
        amps["ladder"] = design.vdd / ladder_ohms
        return amps

    def weak(self, design, role, condition, amps, vsb=0.0):
        # Body bias is held to the table's 0 to 1.0 V. Past 1.0 V (the header tail at the smallest offsets)
        # this reads Vgs a few mV low; below 0 the node has left its range and the headroom shows it.
        size = design.sizes[role]
        return self.data.weak(size["device"], size["l"], condition.corner, condition.temp,
                              amps * size["l"] / (size["w"] * size["m"]), vsb=min(max(vsb, 0.0), 1.0))

    def gate_voltage(self, design, role, condition, amps):
        size = design.sizes[role]
        width = size["w"] * size["m"]
        return self.data.pass_device(size["device"], condition.corner, condition.temp, amps / width)

    def nodes(self, design, condition, load=0.0):
        """Node voltages of both amplifiers and the pass gates, body effect included."""
        amps = self.currents(design, condition)
        vdd = design.vdd
        tap_top, tap_bottom = design.ladder["tap_top"], design.ladder["tap_bottom"]
        nodes = {"refp": tap_top, "refn": tap_bottom}

        # Header: NMOS pair near VDD folded into PMOS cascodes
        tail = tap_top - 0.6
        for _ in range(30):
            tail = tap_top - self.weak(design, "header_input", condition, amps["header_input"], vsb=tail).vgs
        nodes["header_tail"] = tail
        cascode_gate = vdd - self.weak(design, "cascode_bias", condition, amps["cascode_bias"]).vgs
        fold = cascode_gate + 0.6
        for _ in range(30):
            fold = cascode_gate + self.weak(design, "header_cascode", condition, amps["header_cascode"],
                                            vsb=vdd - fold).vgs
        nodes["cascode_gate"], nodes["fold"] = cascode_gate, fold
        nodes["reference"] = self.weak(design, "bias_n", condition, amps["reference"]).vgs
        nodes["bias_p"] = vdd - self.weak(design, "bias_p", condition, amps["bias_sink"]).vgs
        nodes["bleeder_gate"] = self.weak(design, "bleeder_diode", condition, amps["bleeder_diode"]).vgs
        nodes["header_diode"] = self.weak(design, "header_mirror", condition, amps["header_cascode"]).vgs

        # Footer: PMOS pair near VSS on NMOS diodes
        tail = tap_bottom + 0.9
        for _ in range(30):
            tail = tap_bottom + self.weak(design, "footer_input", condition, amps["footer_input"], vsb=vdd - tail).vgs
        nodes["footer_tail"] = tail
        nodes["footer_diode"] = self.weak(design, "footer_mirror_n", condition, amps["footer_input"]).vgs
        nodes["footer_pdiode"] = vdd - self.weak(design, "footer_mirror_p", condition, amps["footer_input"]).vgs

        # Pass gates at the line current
        line = amps["bleeder"] + load
        nodes["header_gate"] = vdd - self.gate_voltage(design, "header", condition, line).vgs
        nodes["footer_gate"] = self.gate_voltage(design, "footer", condition, line + amps["bleeder_diode"]).vgs
        return nodes, amps

    def saturation(self, design, condition):
        """Drain-source headroom over the saturation voltage of every amplifier device (IR-6, DR-1)."""
        nodes_light, amps = self.nodes(design, condition, 0.0)
        nodes_heavy, _ = self.nodes(design, condition, LOADS[-1])
        vdd = design.vdd

        def vdsat(role, amps_role):
            point = self.weak(design, role, condition, amps_role)
            return max(4 * _thermal(condition.temp), 2 / point.gm_over_id)

        n = nodes_light
        rows = [
            ("header tail", n["header_tail"], vdsat("header_tail", amps["header_tail"])),
            ("header input pair", n["fold"] - n["header_tail"], vdsat("header_input", amps["header_input"])),
            ("header current source", vdd - n["fold"], vdsat("header_source", amps["header_source"])),
            ("header cascode, diode side", n["fold"] - n["header_diode"], vdsat("header_cascode", amps["header_cascode"])),
            ("header cascode, output side", n["fold"] - n["header_gate"], vdsat("header_cascode", amps["header_cascode"])),
            ("header output sink", nodes_heavy["header_gate"], vdsat("header_mirror", amps["header_cascode"])),
            ("footer tail", vdd - n["footer_tail"], vdsat("footer_tail", amps["footer_tail"])),
            ("footer input pair", n["footer_tail"] - n["footer_diode"], vdsat("footer_input", amps["footer_input"])),
            ("footer mirror to PMOS", n["footer_pdiode"], vdsat("footer_mirror_n", amps["footer_input"])),
            ("footer output sink", n["footer_gate"], vdsat("footer_mirror_n", amps["footer_input"])),
            ("footer output source", vdd - nodes_heavy["footer_gate"], vdsat("footer_mirror_p", amps["footer_input"])),
        ]
        return [(name, vds, sat, vds - sat) for name, vds, sat in rows]

    # LOOP

    def line_capacitance(self, line, corner="tt"):
        """Capacitance of a local line: the domain's own and, on VDDL, the decap tiles of a rejection route."""
        choices = self.choices
        if line == "vssl":
            return choices["line_cap"]
        decap = choices["line_decap"]
        if decap["tiles"] == 0:
            return choices["line_cap"]
        mim = self.data.mim(corner)
        side = decap["mim_side"]
        mim_c = (mim.c_area * side * side + mim.c_perimeter * 4 * side) * 1e-15
        _, w, l, fingers = decap["mos"]
        mos_c = decap["mos_ff_per_um2"] * w * l * fingers * 1e-15
        return choices["line_cap"] + decap["tiles"] * (mim_c + mos_c)

    def gate_supply_capacitance(self, line):
        return self.choices["gate_supply_mims"] * self.choices["miller"]["c"] if line == "vddl" else 0.0

    def loop_parts(self, design, condition, load, loop):
        """Small-signal parts of one loop: the OTA, its output node, the pass device and the line."""
        _, amps = self.nodes(design, condition, load)
        choices, sizes = self.choices, design.sizes
        junction, overlap = choices["junction_ff_per_um"] * 1e-15, choices["overlap_ff_per_um"] * 1e-15

        def part(role, amps_role):
            size = design.sizes[role]
            point = self.weak(design, role, condition, amps_role)
            gate = point.cgg_per_um2 * 1e-15 * size["w"] * size["l"] * size["m"] + 2 * overlap * size["w"] * size["m"]
            return point, amps_role * point.gm_over_id, gate, size["w"] * size["m"] * junction

        if loop == "header":
            input_point, gm_input, _, input_drain = part("header_input", amps["header_input"])
            _, gm_cascode, cascode_gate, cascode_drain = part("header_cascode", amps["header_cascode"])
            source_point, _, _, source_drain = part("header_source", amps["header_source"])
            mirror_point, gm_mirror, mirror_gate, mirror_drain = part("header_mirror", amps["header_cascode"])
            fold_pole = gm_cascode / (input_drain + source_drain + cascode_gate)
            diode_pole = gm_mirror / (2 * mirror_gate + mirror_drain + cascode_drain)
            poles = ((fold_pole, diode_pole), (fold_pole,))
            output_conductance = amps["header_cascode"] * mirror_point.gds_over_id
            line = amps["bleeder"] + load
            pass_point = self.gate_voltage(design, "header", condition, line)
            pass_size = sizes["header"]
        else:
            input_point, gm_input, _, input_drain = part("footer_input", amps["footer_input"])
            n_point, gm_n, n_gate, n_drain = part("footer_mirror_n", amps["footer_input"])
            p_point, gm_p, p_gate, p_drain = part("footer_mirror_p", amps["footer_input"])
            n_pole = gm_n / (2 * n_gate + n_drain + input_drain)
            p_pole = gm_p / (2 * p_gate + p_drain + n_drain)
            poles = ((n_pole,), (n_pole, p_pole))
            output_conductance = amps["footer_input"] * (n_point.gds_over_id + p_point.gds_over_id)
            line = amps["bleeder"] + amps["bleeder_diode"] + load
            pass_point = self.gate_voltage(design, "footer", condition, line)
            pass_size = sizes["footer"]

        width = pass_size["w"] * pass_size["m"]
        bleeder_point = self.weak(design, "bleeder", condition, amps["bleeder"])
        line_name = "vddl" if loop == "header" else "vssl"
        return {
            "gm_ota": gm_input, "poles": poles, "output_conductance": output_conductance,
            "pass_gate_cap": pass_point.cgg_per_um * 1e-15 * width, "gate_junctions": junction * 4,
            "gate_supply_cap": self.gate_supply_capacitance(line_name),
            "line_current": line, "gm_pass": line * pass_point.gm_over_id, "gds_pass": line * pass_point.gds_over_id,
            "load_conductance": line * pass_point.gds_over_id + amps["bleeder"] * bleeder_point.gds_over_id,
            "miller": choices["miller"]["c"], "line_cap": self.line_capacitance(line_name, condition.corner),
        }

    @staticmethod
    def ota_response(parts, jw):
        """The OTA's transconductance over its own poles, averaged over its two current paths."""
        return 0.5 * sum(np.prod([1 / (1 + jw / pole) for pole in path], axis=0) for path in parts["poles"])

    def phase_margin(self, design, condition, load, loop, gm_scale=1.0):
        """Phase margin (deg), crossover (Hz) and DC loop gain (dB) of one loop at one load, its OTA's
        transconductance scaled by gm_scale and the rest of the loop held."""
        parts = self.loop_parts(design, condition, load, loop)
        parts["gm_ota"] *= gm_scale
        gate_cap = parts["pass_gate_cap"] + parts["gate_junctions"] + parts["gate_supply_cap"]

        omega = np.logspace(0, 10, 1201)
        jw = 1j * omega
        h = self.ota_response(parts, jw)
        t = _loop(jw, parts["gm_ota"], h, 1 / parts["output_conductance"], gate_cap, parts["miller"], parts["gm_pass"],
                  1 / parts["load_conductance"], parts["line_cap"])
        magnitude = np.abs(t)
        phase = np.unwrap(np.angle(t)) * 180 / math.pi
        phase -= 360 * round(phase[0] / 360)
        above = np.nonzero(magnitude >= 1)[0]
        if len(above) == 0 or above[-1] + 1 >= len(omega):
            raise ModelError(f"the {loop} loop has no crossover at {condition}, load {load:g} A")
        index = above[-1]
        fraction = math.log(magnitude[index]) / (math.log(magnitude[index]) - math.log(magnitude[index + 1]))
        crossing_phase = phase[index] + fraction * (phase[index + 1] - phase[index])
        crossover = omega[index] * (omega[index + 1] / omega[index]) ** fraction
        return 180 + crossing_phase, crossover / (2 * math.pi), 20 * math.log10(magnitude[0])

    # SUPPLY REJECTION

    def domain_standby(self, design, condition):
        """Current of the domain's off PMOS out of VDDL in standby, and its conductances to the source and to gate and body."""
        domain = self.choices["domain"]
        drop = self.systematic(design, condition)["vddl"]
        point = self.data.standby(domain["device"], domain["l"], condition.corner, condition.temp, drop)
        current = point.current_per_um * domain["w"] * domain["count"]
        gate_body = current * (point.gm_over_id + point.gmbs_over_id)
        return current, current * (point.gm_over_id + point.gmbs_over_id + point.gds_over_id), gate_body

    def bleeder_current(self, design, condition):
        """The bleeder's current with its drain at VDDL, far above its diode's, which the sizing leaves out."""
        nodes, amps = self.nodes(design, condition)
        point = self.weak(design, "bleeder", condition, amps["bleeder"])
        drain = design.vdd - 2 * design.offset - nodes["bleeder_gate"]
        return amps["bleeder"] * (1 + point.gds_over_id * drain)

    def rejection_parts(self, design, condition):
        """The small-signal parts of the gate and line nodes at the rejection frequency, in standby."""
        _, amps = self.nodes(design, condition)
        domain, domain_source, domain_gate_body = self.domain_standby(design, condition)
        extra = domain + self.bleeder_current(design, condition) - amps["bleeder"]
        parts = self.loop_parts(design, condition, extra, "header")
        jw = 2j * math.pi * self.choices["rejection_frequency"]
        parts.update(jw=jw, ota=parts["gm_ota"] * complex(self.ota_response(parts, jw)), domain_current=domain,
                     domain_source=domain_source, domain_gate_body=domain_gate_body,
                     tap=design.ladder["tap_top"] / design.vdd)
        return parts

    @staticmethod
    def ripples(parts, paths=("pass", "domain"), line_cap=None, gate_supply_cap=None):
        """Gate and line ripple per volt of VDD ripple from `rejection_parts`, keeping the named paths.

        The paths are Q1's gm with its gate held to the line by the Miller capacitor, and the domain's
        leakage, which moves with gate and body. `line_cap` and `gate_supply_cap` replace the design's own.
        """
        unknown = set(paths) - {"pass", "domain"}
        if unknown:
            raise ModelError(f"no supply path {', '.join(sorted(unknown))}: the paths are pass and domain")
        domain = "domain" in paths
        gate, line = _ripples(
            parts["jw"], parts["miller"], parts["pass_gate_cap"],
            parts["gate_supply_cap"] if gate_supply_cap is None else gate_supply_cap,
            parts["gate_junctions"], parts["output_conductance"], parts["ota"], parts["tap"],
            parts["line_cap"] if line_cap is None else line_cap,
            parts["gm_pass"] if "pass" in paths else 0.0, parts["gds_pass"],
            parts["domain_source"] if domain else 0.0, parts["domain_gate_body"] if domain else 0.0,
            parts["load_conductance"] - parts["gds_pass"])
        return complex(gate), complex(line)

    @classmethod
    def rejection_db(cls, parts, paths=("pass", "domain"), line_cap=None, gate_supply_cap=None):
        """VDD ripple over VDDL ripple in dB, as `ripples` takes its arguments."""
        return -20 * math.log10(abs(cls.ripples(parts, paths, line_cap, gate_supply_cap)[1]))

    @classmethod
    def domain_ripple_current(cls, parts):
        """Leakage current the domain drives into VDDL per volt of VDD ripple, its line capacitance left out."""
        _, line = cls.ripples(parts)
        return parts["domain_gate_body"] - parts["domain_source"] * line

    def supply_rejection(self, design, condition, paths=("pass", "domain")):
        """VDD ripple over VDDL ripple in dB in standby, and the parts behind it."""
        parts = self.rejection_parts(design, condition)
        return self.rejection_db(parts, paths), parts

    def line_cap_for(self, parts, aim_db, gate_held=False):
        """Line capacitance that gives `aim_db` of rejection, with the design's gate or with it held at VDD."""
        gate = 1e-6 if gate_held else None
        low, high = 1e-13, 1e-8
        if self.rejection_db(parts, line_cap=low, gate_supply_cap=gate) >= aim_db:
            return low
        if self.rejection_db(parts, line_cap=high, gate_supply_cap=gate) < aim_db:
            raise ModelError(f"no line capacitance up to {high:g} F gives {aim_db:g} dB")
        for _ in range(60):
            middle = math.sqrt(low * high)
            if self.rejection_db(parts, line_cap=middle, gate_supply_cap=gate) < aim_db:
                low = middle
            else:
                high = middle
        return high

    # MISMATCH

    def offset_sigma(self, design, condition=Condition("tt", 27)):
        """Sigma of each line's offset from every matched pair and the ladder, referred to the input."""
        _, amps = self.nodes(design, condition)
        sizes = design.sizes

        def share(role, amps_role, reference_gm):
            size = sizes[role]
            point = self.weak(design, role, condition, amps_role)
            ratio = amps_role * point.gm_over_id / reference_gm
            return float(PAIR_SIGMA.subs({avt_s: self.data.avt(size["device"]) * 1e-3,
                                          area_s: size["w"] * size["l"] * size["m"], ratio_s: ratio}))

        header_gm = amps["header_input"] * self.weak(design, "header_input", condition, amps["header_input"]).gm_over_id
        footer_gm = amps["footer_input"] * self.weak(design, "footer_input", condition, amps["footer_input"]).gm_over_id
        ladder = self.ladder_sigma(design)
        header = {
            "input pair": share("header_input", amps["header_input"], header_gm),
            "current sources": share("header_source", amps["header_source"], header_gm),
            "output mirror": share("header_mirror", amps["header_cascode"], header_gm),
            "ladder": ladder,
        }
        footer = {
            "input pair": share("footer_input", amps["footer_input"], footer_gm),
            "NMOS mirror to output": share("footer_mirror_n", amps["footer_input"], footer_gm),
            "NMOS mirror to PMOS": share("footer_mirror_n", amps["footer_input"], footer_gm),
            "PMOS mirror": share("footer_mirror_p", amps["footer_input"], footer_gm),
            "ladder": ladder,
        }
        return {line: (math.sqrt(sum(v * v for v in parts.values())), parts)
                for line, parts in (("vddl", header), ("vssl", footer))}

    def ladder_sigma(self, design):
        """Sigma of a tap's distance from its rail, from the kit's resistor ratio mismatch."""
        ladder = design.ladder
        try:
            table = self.data.table["mismatch"]["resistor"]
            squares, sigma = table["squares"], table["tt"]["27"]["ratio_sigma_pct"]
        except (KeyError, TypeError):
            raise ModelError(f"device table {self.data.path} has no resistor mismatch at tt and 27 C") from None

        # The pairs were measured 0.35 um wide. One resistor's sigma goes as one over the root of its area.
        per_area = [pct / 100 / math.sqrt(2) * math.sqrt(count * 0.35 * 0.35) for count, pct in zip(squares, sigma)]
        per_area = sum(per_area) / len(per_area)
        width = self.choices["ladder"]["w"]
        resistor = self.data.ladder_resistor("tt", 27)
        top_area = ladder["top"] * ladder["unit_ohm"] / resistor.r_sq * width * width
        rest_area = (ladder["total"] - ladder["top"]) * ladder["unit_ohm"] / resistor.r_sq * width * width
        fraction = ladder["top"] / ladder["total"]
        drop = design.vdd * fraction
        return drop * (1 - fraction) * math.hypot(per_area / math.sqrt(top_area), per_area / math.sqrt(rest_area))

    def systematic(self, design, condition):
        """Systematic offset of each line: mirror drain-voltage imbalance over gds/Id, and finite loop gain."""
        nodes, amps = self.nodes(design, condition)
        header_in = self.weak(design, "header_input", condition, amps["header_input"])
        mirror = self.weak(design, "header_mirror", condition, amps["header_cascode"])
        header_error = amps["header_cascode"] * mirror.gds_over_id * (nodes["header_gate"] - nodes["header_diode"])
        header = -header_error / (amps["header_input"] * header_in.gm_over_id)

        footer_in = self.weak(design, "footer_input", condition, amps["footer_input"])
        n_point = self.weak(design, "footer_mirror_n", condition, amps["footer_input"])
        p_point = self.weak(design, "footer_mirror_p", condition, amps["footer_input"])
        vdd = design.vdd
        source = (1 + n_point.gds_over_id * (nodes["footer_pdiode"] - nodes["footer_diode"])) \
            * (1 + p_point.gds_over_id * ((vdd - nodes["footer_gate"]) - (vdd - nodes["footer_pdiode"])))
        sink = 1 + n_point.gds_over_id * (nodes["footer_gate"] - nodes["footer_diode"])
        footer = -(source - sink) * amps["footer_input"] / (amps["footer_input"] * footer_in.gm_over_id)
        return {"vddl": design.offset + header, "vssl": design.offset + footer}

    # STANDBY BUDGETS

    def leakage_budget(self, design, condition=Condition("ff", 85)):
        """Off current hanging on each gate and bias node in standby against a tenth of its drive (IR-4)."""
        nodes, amps = self.nodes(design, condition)
        vdd = design.vdd
        pulls = self.choices["pulls"]

        def off(role, vds):
            device, l, w = pulls[role]
            return self.data.off_per_um(device, l, condition.corner, condition.temp, vds=_nearest_vds(vds),
                                        w=1 if w < 4 else 4) * w

        rows = [
            ("header gate", amps["header_cascode"],
             off("header_active", nodes["header_gate"]) + off("header_sleep", vdd - nodes["header_gate"])),
            ("footer gate", amps["footer_input"],
             off("footer_active", vdd - nodes["footer_gate"]) + off("footer_sleep", nodes["footer_gate"])),
            ("reference diode", amps["reference"], off("reference_off", nodes["reference"])),
            ("PMOS bias diode", amps["bias_sink"], off("bias_p_off", vdd - nodes["bias_p"])),
            ("cascode gate", amps["cascode_bias"], off("cascode_off", vdd - nodes["cascode_gate"])),
            ("bleeder gate, above VSSL", amps["bleeder_diode"], off("bleeder_off", nodes["bleeder_gate"])),
        ]
        return [(name, drive, leak, leak < drive / 10) for name, drive, leak in rows]

    def controller_current(self, design, condition):
        amps = self.currents(design, condition)
        parts = {
            "ladder": amps["ladder"],
            "reference": amps["reference"],
            "bias branches": amps["bias_sink"] + amps["cascode_bias"],
            "header amplifier": 2 * amps["header_source"],
            "footer amplifier": amps["footer_tail"] + amps["footer_input"],
            "bleeder": amps["bleeder"] + amps["bleeder_diode"],
        }
        return sum(parts.values()), parts

    # RECOVERY AND SLEW

    def recovery(self, design, condition=Condition("ss", -40)):
        """Recovery of each line as R C and as C dV / I after its gate is pulled, the Miller kick included."""
        choices, sizes = self.choices, design.sizes
        vdd = design.vdd
        band = 0.02 * vdd
        nodes, _ = self.nodes(design, condition)
        swings = {"vddl": nodes["header_gate"], "vssl": vdd - nodes["footer_gate"]}
        result = {}
        for line, role in (("vddl", "header"), ("vssl", "footer")):
            size = sizes[role]
            width = size["w"] * size["m"]
            ohms = self.data.ron_w(size["device"], condition.corner, condition.temp, size["w"]) / width
            on_150 = 0.150 / (self.data.ron_w(size["device"], condition.corner, condition.temp, size["w"], vds=0.15) / width)
            values = {cl: self.line_capacitance(line, condition.corner), cc: choices["miller"]["c"], swing_s: swings[line]}
            values[dv_s] = design.offset + float(KICK.subs(values))
            values.update({ron_s: ohms, band_s: band, ion_s: on_150})
            result[line] = (float(RECOVERY_RC.subs(values)), float(RECOVERY_CDV.subs(values)))
        return result

    def sleep_leakage(self, design, condition=Condition("ff", 85)):
        """Off current of every part of the controller that sees the supply in sleep, as (part, A).

        Q1's leakage leaves through the VDDL pin, so it is not the controller's. Each gate of the mode
        logic leaks through its off side, a stack counted as one device, and each trim inverter through
        both sides, since its state follows the code.
        """
        sizes = design.sizes

        def off(role, count=1):
            size = sizes[role]
            w = size["w"] * size["m"]
            return count * w * self.data.off_per_um(size["device"], size["l"], condition.corner, condition.temp,
                                                    vds=1.8, w=1 if w < 4 else 4)

        return [
            ("ladder switch", off("ladder_switch")),
            ("reference switch", off("reference_switch")),
            ("Q1 active pull", off("header_active")),
            ("Q2 active pull", off("footer_active")),
            ("NMOS bias sink and cascode sink", off("bias_sink") + off("cascode_sink")),
            ("header current sources", off("header_source", 2)),
            ("footer tail", off("footer_tail")),
            ("bleeder source", off("bleeder_source")),
            ("mode logic, PMOS side off", off("logic_p", 6) + off("driver_p")),
            ("mode logic, NMOS side off", off("logic_n", 4) + off("driver_n")),
        ]

    def gate_slew(self, design, condition):
        """Time for each amplifier to slew its pass gate from the sleep level into regulation.

        The header's output mirror sinks at most the current of one folded source, and the footer's
        PMOS mirror sources at most the whole tail.
        """
        nodes, amps = self.nodes(design, condition)
        miller = self.choices["miller"]["c"]
        header = (miller + self.gate_supply_capacitance("vddl")) * (design.vdd - nodes["header_gate"]) / amps["header_source"]
        footer = miller * nodes["footer_gate"] / amps["footer_tail"]
        return {"vddl": header, "vssl": footer}

    def pull_time(self, design, condition=Condition("ss", -40)):
        """Time for each active pull to take its pass gate across, as an RC discharge to 50 mV."""
        pulls, sizes = self.choices["pulls"], design.sizes
        nodes, _ = self.nodes(design, condition)
        miller = self.choices["miller"]["c"]
        result = {}
        for line, role, pass_role, swing in (("vddl", "header_active", "header", nodes["header_gate"]),
                                             ("vssl", "footer_active", "footer", design.vdd - nodes["footer_gate"])):
            device, l, w = pulls[role]
            ohms = self.data.ron_w(device, condition.corner, condition.temp, min(w, 10), vds=0.15) / w
            size = sizes[pass_role]
            gate = self.gate_voltage(design, pass_role, condition, 1e-6).cgg_per_um * 1e-15 * size["w"] * size["m"]
            gate += self.gate_supply_capacitance(line)
            result[line] = ohms * (miller + gate) * math.log(swing / 0.05)
        return result

    def pull_drive(self, design, condition=Condition("ss", -40)):
        """Width each active pull needs to take its gate across in the pull aim, against the width chosen."""
        pulls = self.choices["pulls"]
        times = self.pull_time(design, condition)
        result = {}
        for line, role in (("vddl", "header_active"), ("vssl", "footer_active")):
            _, _, w = pulls[role]
            result[line] = (w * times[line] / self.choices["pull_aim"], w)
        return result

    # CELL BOUNDS
    # Each bound of the OTAs' and the bias cell's own rows is a figure that, reached at every corner,
    # still leaves the rail row that it rests on met in this model.

    def _ota_gm(self, design, condition, loop):
        _, amps = self.nodes(design, condition)
        role = f"{loop}_input"
        return amps[role] * self.weak(design, role, condition, amps[role]).gm_over_id

    def gm_ceiling(self, design, loop, limit=None):
        """(gm in S, where) of the least OTA transconductance, over corners and temperatures, at which the
        phase margin at the bleeder alone falls to the rail's limit. Only the OTA's gm is scaled: its own
        poles and the bleeder are held, which errs low, since more current would also raise those poles."""
        limit = RAIL_LIMITS["pm_min"] if limit is None else limit
        found = []
        for condition in self._conditions():
            def margin(scale):
                return self.phase_margin(design, condition, 0.0, loop, gm_scale=scale)[0]

            low, high = 1.0, 64.0
            if margin(low) < limit:
                raise ModelError(f"the {loop} loop is under {limit:g} deg at {condition} with the design's own gm")
            if margin(high) >= limit:
                raise ModelError(f"the {loop} loop keeps {limit:g} deg at {condition} up to {high:g} times its gm")
            for _ in range(30):
                middle = math.sqrt(low * high)
                low, high = (middle, high) if margin(middle) >= limit else (low, middle)
            found.append((low * self._ota_gm(design, condition, loop), f"{condition}, {low:.3f} times its gm"))
        return worst(found, key=lambda row: row[0])

    def offset_room(self, design, loop, sigma=None):
        """(least, greatest) input offset in V of one OTA without mismatch that keeps its line's standby rows
        in the window with the model's 3 sigma and the ladder's tap. The offset is SNS less REF where the
        output current is zero, so it lowers the drop of VDDL and raises VSSL."""
        low, high = RAIL_LIMITS["line_window"]
        line = "vddl" if loop == "header" else "vssl"
        sigma = self.offset_sigma(design)[line][0] if sigma is None else sigma
        top, bottom = self.ladder_taps(design, design.trim)
        if loop == "header":
            tap = design.vdd - top
            least, greatest = tap + 3 * sigma - high, tap - 3 * sigma - low
        else:
            tap = bottom
            least, greatest = low - tap + 3 * sigma, high - tap - 3 * sigma
        if least >= greatest:
            raise ModelError(f"the {line} window leaves no room for an offset of the {loop} OTA")
        return least, greatest

    def mismatch_room(self, design, loop):
        """(least, greatest) of the mean +/- 3 sigma of one OTA's own offset, mismatch included. The ladder's
        share of sigma is left to the line, and sigma of the sum is at most the sum of the sigmas."""
        line = "vddl" if loop == "header" else "vssl"
        return self.offset_room(design, loop, sigma=self.offset_sigma(design)[line][1]["ladder"])

    def imbalance(self, design, condition, loop):
        """Output current of one OTA at zero input in the model, from its mirrors' drain-voltage imbalance (A)."""
        line = "vddl" if loop == "header" else "vssl"
        offset = self.systematic(design, condition)[line] - design.offset
        return offset * self._ota_gm(design, condition, loop)

    def gm_floor(self, design, loop):
        """(gm in S, where) under which the model's own output imbalance, taken through the gm, uses the whole
        room that offset_room leaves, at its worst corner and temperature."""
        room = min(abs(end) for end in self.offset_room(design, loop))
        found = [(abs(self.imbalance(design, condition, loop)) / room, str(condition)) for condition in self._conditions()]
        return worst(found, key=lambda row: -row[0])

    def swing_bounds(self, design):
        """(header output low at most, where), (footer output high at least, where), in V: the pass gates'
        voltages at the heaviest load, lowest for Q1 and highest for Q2."""
        header, footer = [], []
        for condition in self._conditions():
            nodes, _ = self.nodes(design, condition, LOADS[-1])
            header.append((nodes["header_gate"], str(condition)))
            footer.append((nodes["footer_gate"], str(condition)))
        return worst(header, key=lambda row: row[0]), worst(footer, key=lambda row: -row[0])

    def unit_current(self, design, condition):
        """Current of one bias unit, which is each input device's current."""
        return self.currents(design, condition)["reference"] / design.sizes["bias_n"]["units"]

    def unit_ceiling(self, design):
        """(unit current in A, where) at which the standby controller current reaches the rail's limit, every
        current but the ladder's scaling with the bias, at the worst corner and temperature."""
        found = []
        for condition in self._conditions():
            total, parts = self.controller_current(design, condition)
            scale = (RAIL_LIMITS["controller_standby"] - parts["ladder"]) / (total - parts["ladder"])
            if scale <= 0:
                raise ModelError(f"the ladder alone takes the controller budget at {condition}")
            found.append((scale * self.unit_current(design, condition), f"{condition}, {scale:.3f} times the bias"))
        return worst(found, key=lambda row: row[0])

    def cell_bounds(self, design):
        """(row, least, greatest, unit, derivation) of every own row of the OTAs and the bias cell, in the rows' units."""
        (low, low_where), (high, high_where) = self.swing_bounds(design)
        rows = []
        for loop in ("header", "footer"):
            ceiling, ceiling_where = self.gm_ceiling(design, loop)
            floor, floor_where = self.gm_floor(design, loop)
            rows.append((f"ota_{loop}_gm", floor * 1e9, ceiling * 1e9, "nS",
                         f"most: phase margin at the bleeder alone falls to {RAIL_LIMITS['pm_min']:g} deg ({ceiling_where}); "
                         f"least: the output imbalance takes the standby window ({floor_where})"))
        for loop in ("header", "footer"):
            least, greatest = self.offset_room(design, loop)
            rows.append((f"ota_{loop}_offset", least * 1e3, greatest * 1e3, "mV",
                         "standby window less the line's 3 sigma at tt and 27 C, about the ladder's tap"))
        rows.append(("ota_header_swing", None, low, "V", f"Q1 gate at 100 uA, lowest ({low_where})"))
        rows.append(("ota_footer_swing", high, None, "V", f"Q2 gate at 100 uA, highest ({high_where})"))
        for loop in ("header", "footer"):
            least, greatest = self.mismatch_room(design, loop)
            rows.append((f"ota_offset_mismatch_{loop}", least * 1e3, greatest * 1e3, "mV",
                         "standby window less the ladder's 3 sigma, about the ladder's tap"))
        ceiling, where = self.unit_ceiling(design)
        rows.append(("bias_currents", None, ceiling * 1e9, "nA",
                     f"controller current in standby reaches {RAIL_LIMITS['controller_standby'] * 1e6:g} uA ({where})"))
        return rows

    def row_bounds(self, design):
        """(row, least, most, unit, derivation) as cell_bounds gives them, each bound rounded inwards to the
        rows' step, which is how the configuration writes them."""
        rounded = []
        for row, least, most, unit, derivation in self.cell_bounds(design):
            step = ROW_STEPS[unit]
            rounded.append((row, None if least is None else _round_inwards(least, step, up=True),
                            None if most is None else _round_inwards(most, step, up=False), unit, derivation))
        return rounded

    def _conditions(self):
        return [Condition(corner, temp) for corner in CORNERS for temp in TEMPS]

    # JUDGEMENT

    def judge(self, design):
        """(aim, worst value, where, bound, met) for each design aim that the model judges."""
        choices = self.choices
        conditions = [Condition(corner, temp) for corner in CORNERS for temp in TEMPS]
        rows = []

        margins = [(self.phase_margin(design, condition, load, loop)[0], f"{loop}, {condition}, {load * 1e6:g} uA")
                   for condition in conditions for load in LOADS for loop in ("header", "footer")]
        rows.append(("phase margin (deg)", *aim(margins, least=choices["pm_aim"]), f"at least {choices['pm_aim']:g}"))

        low, high = choices["drop_aim"]
        sigma = self.offset_sigma(design)
        ends = []
        for condition in conditions:
            systematic = self.systematic(design, condition)
            for line in ("vddl", "vssl"):
                ends += [((systematic[line] + sign * 3 * sigma[line][0]) * 1e3, f"{line}, {condition}") for sign in (-1, 1)]
        rows.append(("mean +/- 3 sigma of each line (mV)", *aim(ends, low * 1e3, high * 1e3), f"{low * 1e3:g} to {high * 1e3:g}"))

        saturation = [(margin * 1e3, f"{name}, {corner} {temp} C, code {code}")
                      for margin, name, corner, temp, code in self._headroom_rows(design)]
        rows.append(("saturation headroom (mV)", *aim(saturation, least=0), "at least 0"))

        leaks = [(leak / drive, f"{name}, ff 85 C") for name, drive, leak, _ in self.leakage_budget(design)]
        rows.append(("off current over drive on a gate node", *aim(leaks, most=0.1), "at most 0.1"))

        currents = [(self.controller_current(design, condition)[0] * 1e6, str(condition)) for condition in conditions]
        rows.append(("controller current in standby (uA)", *aim(currents, most=5), "at most 5"))

        sleep = [(sum(amps for _, amps in self.sleep_leakage(design, condition)) * 1e9, str(condition))
                 for condition in conditions]
        rows.append(("controller leakage in sleep (nA)", *aim(sleep, most=20), "at most 20"))

        times = []
        for condition in conditions:
            recovery, pulls = self.recovery(design, condition), self.pull_time(design, condition)
            times += [((recovery[line][0] + pulls[line]) * 1e9, f"{line}, {condition}") for line in ("vddl", "vssl")]
        rows.append(("gate pull and recovery to 2 % (ns)", *aim(times, most=10), "at most 10"))
        return [(name, value, where, bound, met) for name, value, where, met, bound in rows]

    def report(self, design):
        """The model's tables, in Markdown."""
        conditions = [Condition(corner, temp) for corner in CORNERS for temp in TEMPS]
        out = []

        out += ["## Sizes", "", "| Role | Device | W (um) | L (um) | m |", "|---|---|---|---|---|"]
        for role, size in design.sizes.items():
            out.append(f"| {role} | {size['device']} | {size['w']:g} | {size['l']:g} | {size['m']} |")
        ladder = design.ladder
        out += ["", f"Input-device current {design.input_current * 1e9:.2f} nA at tt and 27 C. Reference resistor "
                f"{design.reference_length:g} um of {self.choices['reference']['device']}.", ""]

        out += ["## Ladder and trim", "",
                f"Units of {ladder['unit_ohm'] / 1e3:.2f} kOhm in {self.choices['ladder']['device']}, "
                f"{ladder['units']:g} of them at code {design.trim}. Trim segments of {ladder['trim_unit']:.3f}, "
                f"{2 * ladder['trim_unit']:.3f} and {4 * ladder['trim_unit']:.3f} units at each end, shorted while their bit is 0.", "",
                "| Segment | Units | Length (um) |", "|---|---|---|"]
        for part, count in (("top", ladder["fixed_top"]), ("middle", ladder["middle"]), ("bottom", ladder["fixed_bottom"])):
            out.append(f"| {part} | {count:.3f} | {ladder[part + '_length']:g} |")
        for bit in range(self.choices["trim_bits"]):
            out.append(f"| trim bit {bit}, each end | {ladder['trim_unit'] * 2 ** bit:.3f} | {ladder[f'trim{bit}_length']:g} |")
        out += ["", "| Code | VDD minus top tap (mV) | Bottom tap (mV) | Step error, top (mV) | Step error, bottom (mV) |",
                "|---|---|---|---|---|"]
        for code, top, bottom, top_error, bottom_error in self.trim_table(design):
            out.append(f"| {code} | {top * 1e3:.2f} | {bottom * 1e3:.2f} | {top_error * 1e3:+.2f} | {bottom_error * 1e3:+.2f} |")
        out.append("")

        out += ["## Aims", "", "| Aim | Worst | Where | Bound | Met |", "|---|---|---|---|---|"]
        for aim, value, where, bound, met in self.judge(design):
            out.append(f"| {aim} | {value:.4g} | {where} | {bound} | {'yes' if met else 'no'} |")

        out += ["", "## Pass gates at 100 uA (DR-1)", "",
                "| Corner | Q1 gate (V) | header output floor (V) | Q2 gate (V) | footer output ceiling (V) |",
                "|---|---|---|---|---|"]
        for condition in (Condition("ss", -40), Condition("ff", 85)):
            nodes, amps = self.nodes(design, condition, LOADS[-1])
            sink = max(4 * _thermal(condition.temp),
                       2 / self.weak(design, "header_mirror", condition, amps["header_cascode"]).gm_over_id)
            source = max(4 * _thermal(condition.temp),
                         2 / self.weak(design, "footer_mirror_p", condition, amps["footer_input"]).gm_over_id)
            out.append(f"| {condition} | {nodes['header_gate']:.3f} | {sink:.3f} | {nodes['footer_gate']:.3f} | "
                       f"{design.vdd - source:.3f} |")

        out += ["", "## Saturation headroom, least over corners and temperatures (IR-6)", "",
                "| Device | Vds (V) | Vdsat (V) | Margin (V) | Where |", "|---|---|---|---|---|"]
        rows = {}
        for condition in conditions:
            for name, vds, sat, margin in self.saturation(design, condition):
                rows.setdefault(name, []).append((margin, vds, sat, str(condition)))
        for name, found in rows.items():
            margin, vds, sat, where = min(found)
            out.append(f"| {name} | {vds:.3f} | {sat:.3f} | {margin:.3f} | {where} |")

        out += ["", "## Phase margin (deg), crossover (kHz) and DC loop gain (dB) at the bleeder alone and at each load (DR-2, R2-1)", "",
                "| Corner | Loop | " + " | ".join(f"{load * 1e6:g} uA" for load in LOADS) + " |",
                "|---|---|" + "---|" * len(LOADS)]
        for condition in conditions:
            for loop in ("header", "footer"):
                cells = []
                for load in LOADS:
                    margin, crossover, gain = self.phase_margin(design, condition, load, loop)
                    cells.append(f"{margin:.1f}, {crossover / 1e3:.1f}, {gain:.0f}")
                out.append(f"| {condition} | {loop} | " + " | ".join(cells) + " |")

        out += ["", "## Offset at tt and 27 C (DR-10, IR-5)", "", "| Line | Part | Sigma (mV) |", "|---|---|---|"]
        for line, (total, parts) in self.offset_sigma(design).items():
            for part, value in parts.items():
                out.append(f"| {line} | {part} | {value * 1e3:.3f} |")
            out.append(f"| {line} | all | {total * 1e3:.3f} |")
        out += ["", "| Corner | VDD minus VDDL (mV) | VSSL (mV) |", "|---|---|---|"]
        for condition in conditions:
            systematic = self.systematic(design, condition)
            out.append(f"| {condition} | {systematic['vddl'] * 1e3:.2f} | {systematic['vssl'] * 1e3:.2f} |")

        out += ["", "## Off current on the gate and bias nodes in standby, ff and 85 C (IR-4)", "",
                "| Node | Drive (nA) | Off current (nA) | Under a tenth |", "|---|---|---|---|"]
        for name, drive, leak, met in self.leakage_budget(design):
            out.append(f"| {name} | {drive * 1e9:.2f} | {leak * 1e9:.3f} | {'yes' if met else 'no'} |")
        pulls = self.choices["pulls"]
        out += ["", "| Switch | Device | W (um) | L (um) |", "|---|---|---|---|"]
        for role, (device, l, w) in pulls.items():
            out.append(f"| {role} | {device} | {w:g} | {l:g} |")

        out += ["", "## Controller current in standby", "", "| Corner | Total (uA) | " +
                " | ".join(self.controller_current(design, conditions[0])[1]) + " |",
                "|---|---|" + "---|" * len(self.controller_current(design, conditions[0])[1])]
        for condition in conditions:
            total, parts = self.controller_current(design, condition)
            out.append(f"| {condition} | {total * 1e6:.3f} | " + " | ".join(f"{value * 1e6:.3f}" for value in parts.values()) + " |")

        out += ["", "## Controller leakage in sleep, ff and 85 C", "", "| Part | Off current (nA) |", "|---|---|"]
        parts = self.sleep_leakage(design)
        for part, amps in parts:
            out.append(f"| {part} | {amps * 1e9:.3f} |")
        out.append(f"| all | {sum(amps for _, amps in parts) * 1e9:.3f} |")

        out += ["", "## Recovery into the domain and gate slew", "",
                "R C and C dV / I run from the end of the gate pull, over the line and the Miller capacitor, "
                "from the standby offset plus the Miller capacitor's share of the gate swing.", "",
                "| Corner | VDDL R C (ns) | VDDL C dV / I (ns) | VSSL R C (ns) | VSSL C dV / I (ns) | "
                "Q1 pull (ns) | Q2 pull (ns) | Q1 gate slew (us) | Q2 gate slew (us) |",
                "|---|---|---|---|---|---|---|---|---|"]
        for condition in conditions:
            recovery, pulls, slew = self.recovery(design, condition), self.pull_time(design, condition), self.gate_slew(design, condition)
            out.append(f"| {condition} | {recovery['vddl'][0] * 1e9:.2f} | {recovery['vddl'][1] * 1e9:.2f} | "
                       f"{recovery['vssl'][0] * 1e9:.2f} | {recovery['vssl'][1] * 1e9:.2f} | {pulls['vddl'] * 1e9:.2f} | "
                       f"{pulls['vssl'] * 1e9:.2f} | {slew['vddl'] * 1e6:.1f} | {slew['vssl'] * 1e6:.1f} |")
        out += ["", f"Active pulls against a {self.choices['pull_aim'] * 1e9:g} ns aim at each corner's slowest case:", "",
                "| Pull | Device | Width needed (um) | Width chosen (um) | Where |", "|---|---|---|---|---|"]
        for line, role in (("vddl", "header_active"), ("vssl", "footer_active")):
            needed = [(self.pull_drive(design, condition)[line][0], str(condition)) for condition in conditions]
            width, where = max(needed)
            out.append(f"| {role} | {self.choices['pulls'][role][0]} | {width:.2f} | {self.choices['pulls'][role][2]:g} | {where} |")
        bound = self.sleep_exit_bound(design)
        out += ["", f"Bound of the sleep-to-standby row: twice the worst gate slew, rounded up to 10 us: {bound * 1e6:g} us.", ""]
        out += self._bounds_report(design)
        out += self._rejection_report(design, conditions)
        return "\n".join(out)

    def _bounds_report(self, design):
        window = RAIL_LIMITS["line_window"]
        out = ["## Bounds of the cells' own rows", "",
               "The header OTA, the footer OTA and the bias cell are signed off alone, each on a bench that holds "
               "it with its bias from kit devices. Each bound below is set so that a figure at the bound, at every "
               "corner and temperature, still meets the rail row that it rests on in this model. Bounds are "
               "rounded inwards to the grid that the rows use.", "",
               f"- gm, most: the OTA's transconductance is scaled with its own poles, the pass device and the bleeder "
               f"held, until the phase margin at the bleeder alone falls to {RAIL_LIMITS['pm_min']:g} deg. The least "
               "of these over the corners is the bound. More current would raise the OTA's poles as well, so this "
               "errs low.",
               "- gm, least: the model's systematic offset is the output mirrors' imbalance current over the gm. "
               "The bound is the gm at which that current, at its worst corner, takes the whole offset room below.",
               f"- Offset without mismatch: the standby rows hold each line in {window[0] * 1e3:g} to "
               f"{window[1] * 1e3:g} mV with mean +/- 3 sigma. The room is that window about the ladder's tap, less "
               "3 sigma of the line at tt and 27 C (\"Offset\" above). The offset is SNS less REF at zero output "
               "current, so it lowers VDDL's drop and raises VSSL.",
               "- Offset with mismatch: the same window less the ladder's own 3 sigma, since the OTA's samples hold "
               "the rest of the line's mismatch.",
               "- Swing: the header's output must reach Q1's lowest gate voltage at 100 uA, and the footer's Q2's "
               "highest (\"Pass gates at 100 uA\" above).",
               "- Bias currents: every controller current but the ladder's scales with the bias unit, so the bound "
               f"is the unit current at which the standby controller current reaches "
               f"{RAIL_LIMITS['controller_standby'] * 1e6:g} uA at its worst corner.", "",
               "| Row | Least | Most | Unit | From |", "|---|---|---|---|---|"]
        for row, least, most, unit, derivation in self.row_bounds(design):
            cells = ["" if bound is None else f"{bound:g}" for bound in (least, most)]
            out.append(f"| {row} | {cells[0]} | {cells[1]} | {unit} | {derivation} |")
        out += ["", "At tt and 27 C the model's own figures are:", "",
                "| Figure | Header | Footer |", "|---|---|---|"]
        condition = Condition("tt", 27)
        gms = [self._ota_gm(design, condition, loop) * 1e9 for loop in ("header", "footer")]
        offsets = [(self.systematic(design, condition)[line] - design.offset) * 1e3 * sign
                   for line, sign in (("vddl", -1), ("vssl", 1))]
        out.append(f"| gm (nS) | {gms[0]:.1f} | {gms[1]:.1f} |")
        out.append(f"| offset, SNS less REF (mV) | {offsets[0]:.2f} | {offsets[1]:.2f} |")
        out.append(f"| bias unit current (nA) | {self.unit_current(design, condition) * 1e9:.2f} | |")
        out.append("")
        return out

    def _rejection_report(self, design, conditions):
        frequency = self.choices["rejection_frequency"]
        out = [f"## Supply rejection at {frequency / 1e6:g} MHz in standby", "",
               "Q1 carries the bleeder and the domain's standby current. The domain's figures are those of its "
               f"{self.choices['domain']['count']} off PMOS on VDDL, whose gate and body follow VDD. Each path alone "
               "leaves the other out.", "",
               "| Corner | Q1 current (uA) | Q1 gm (uS) | Q1 gds (uS) | Domain current (nA) | Domain gm + gmbs (uS) "
               "| Rejection (dB) | Q1 path alone (dB) | Domain path alone (dB) | Line for 20 dB (pF) "
               "| Line for 20 dB, gate held at VDD (pF) |",
               "|---|---|---|---|---|---|---|---|---|---|---|"]
        for condition in conditions:
            both, parts = self.supply_rejection(design, condition)
            alone = [self.rejection_db(parts, (path,)) for path in ("pass", "domain")]
            needed = [self.line_cap_for(parts, 20, held) for held in (False, True)]
            out.append(f"| {condition} | {parts['line_current'] * 1e6:.3f} | {parts['gm_pass'] * 1e6:.2f} | "
                       f"{parts['gds_pass'] * 1e6:.2f} | {parts['domain_current'] * 1e9:.4g} | "
                       f"{parts['domain_gate_body'] * 1e6:.2f} | {both:.2f} | {alone[0]:.2f} | {alone[1]:.2f} | "
                       f"{needed[0] * 1e12:.1f} | {needed[1] * 1e12:.1f} |")

        out += ["", "The study's attempts, each sized by this model as the design is:", "",
                "| Attempt | Worst rejection (dB) | Where | Phase margin, bleeder alone (deg) | Input current (nA) "
                "| Q1 fingers | Recovery and pull, VDDL (ns) | Gate slew out of sleep (us) | Off over drive | "
                "Controller current (uA) | Reference resistor (um) |",
                "|---|---|---|---|---|---|---|---|---|---|---|"]
        for name in ["design", *ATTEMPTS.get(self.kit, {})]:
            model = self if name == "design" else Model(self.kit, self.data, attempt_choices(self.kit, name))
            trial = design if name == "design" else model.design(design.vdd, design.offset, design.trim)
            rejection, where = min((model.supply_rejection(trial, condition)[0], str(condition)) for condition in conditions)
            margin = min(model.phase_margin(trial, condition, 0.0, loop)[0] for condition in conditions
                         for loop in ("header", "footer"))
            recovery = max((model.recovery(trial, condition)["vddl"][0] + model.pull_time(trial, condition)["vddl"]) * 1e9
                           for condition in conditions)
            slew = max(max(model.gate_slew(trial, condition).values()) for condition in conditions) * 1e6
            leak = max(leak / drive for _, drive, leak, _ in model.leakage_budget(trial))
            current = max(model.controller_current(trial, condition)[0] for condition in conditions) * 1e6
            out.append(f"| {name} | {rejection:.2f} | {where} | {margin:.1f} | {trial.input_current * 1e9:.2f} | "
                       f"{trial.sizes['header']['m']} | {recovery:.2f} | {slew:.0f} | {leak:.3f} | {current:.3f} | "
                       f"{trial.reference_length:g} |")
        out.append("")
        return out

    def figures(self, design):
        """The model's figures that benches print beside their own, by corner and temperature."""
        result = {}
        for corner in CORNERS:
            for temp in TEMPS:
                condition = Condition(corner, temp)
                recovery, pulls = self.recovery(design, condition), self.pull_time(design, condition)
                row = {f"model_{line}_{kind}_ns": (recovery[line][index] + pulls[line]) * 1e9
                       for line in ("vddl", "vssl") for index, kind in enumerate(("rc", "cdv"))}
                row["model_standby_ua"] = self.controller_current(design, condition)[0] * 1e6
                row["model_sleep_na"] = sum(amps for _, amps in self.sleep_leakage(design, condition)) * 1e9
                result.setdefault(corner, {})[str(temp)] = {key: round(float(value), 6) for key, value in row.items()}
        return result

    def sleep_exit_bound(self, design):
        slews = [value for corner in CORNERS for temp in TEMPS for value in self.gate_slew(design, Condition(corner, temp)).values()]
        return math.ceil(2 * max(slews) * 1e5 - 1e-9) / 1e5


def worst(rows, key):
    """The row with the least key; a tie keeps the first."""
    rows = list(rows)
    if not rows:
        raise ModelError("nothing to pick the worst of")
    return min(rows, key=key)


def aim(rows, least=None, most=None):
    """(value, where, met) of the row of (value, where) that comes nearest to failing its aim, or fails it most."""
    rows = list(rows)
    if not rows:
        raise ModelError("nothing to judge")
    for value, where in rows:
        meets(value, least, most)

    def margin(row):
        return min(bar for bar in (None if least is None else row[0] - least, None if most is None else most - row[0])
                   if bar is not None)

    value, where = worst(rows, key=margin)
    return value, where, meets(value, least, most)


def meets(value, least=None, most=None):
    """A value against an aim: at least `least`, at most `most`."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or math.isnan(value):
        raise ModelError(f"{value!r} is not a number to judge")
    if least is None and most is None:
        raise ModelError("an aim needs a least or a most value")
    return (least is None or value >= least) and (most is None or value <= most)


def _range_text(low, high):
    """A range in V to the mV, rounded inwards so that both ends it names are taken."""
    return f"{math.ceil(low * 1000 - 1e-9) / 1000:.3f} to {math.floor(high * 1000 + 1e-9) / 1000:.3f}"


def _round_inwards(value, step, up):
    """value on a grid of step, rounded up for a least bound and down for a most bound."""
    units = value / step
    units = math.ceil(units - 1e-9) if up else math.floor(units + 1e-9)
    return round(units * step, 6)


def _square_side(capacitance, per_area, per_perimeter):
    # c = a x^2 + 4 p x
    return round((-4 * per_perimeter + math.sqrt(16 * per_perimeter ** 2 + 4 * per_area * capacitance))
                 / (2 * per_area) / 0.005) * 0.005


def _nearest_vds(vds, levels=(0.15, 1.65, 1.8)):
    """The least measured drain voltage at or above vds, so that the table's off current errs high."""
    above = [level for level in levels if level >= vds - 1e-9]
    if not above:
        raise ModelError(f"off current at {vds:g} V is past the table's {max(levels):g} V")
    return min(above)


STEPS_SECTION = """## Time steps of the transient and AC benches

The recovery and sleep-exit benches take their time steps, and the loop bench its points a decade, from this table. \
Each of their decks that `signoff run signoff/rail_{kit}.toml` writes at tt, ss and ff and at -40 and 85 C (and at \
every load current of the loop bench) is run again at a quarter of its step, or at four times its points. A step is kept only where every figure the deck prints \
moves by less than 0.01 ns (the recovery and the exit from sleep into active), 0.1 deg (phase margin) or 0.2 % \
(every other figure). The table gives the largest move of each figure against its tolerance, and the CPU time of the \
runs on one thread each."""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pherail.rail.model", description="The rail pair's hand model and its tables.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--vdd", type=float, default=1.8)
    parser.add_argument("--offset", type=float, default=0.150)
    parser.add_argument("--trim", type=int, default=3)
    args = parser.parse_args(argv)
    try:
        model = Model(args.kit)
        design = model.design(args.vdd, args.offset, args.trim)
        print(f"# Hand model of the rail pair, {args.kit}")
        print()
        print(f"Generated by `python3 -m pherail.rail.model --kit {args.kit} --vdd {args.vdd:g} --offset {args.offset:g} "
              f"--trim {args.trim}` from the device table `pherail/rail/data/{args.kit}.toml`.")
        print()
        print(model.report(design))
        steps = Path(__file__).with_name("data") / f"steps_{args.kit}.md"
        if steps.exists():
            print()
            print(STEPS_SECTION.format(kit=args.kit))
            print()
            print(steps.read_text().rstrip("\n"))
    except (ModelError, kitdata.KitDataError) as error:
        print(f"pherail.rail.model: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
