import json
import math
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
GRID = 0.005

# GDS LAYERS
ACTIV, GATPOLY, CONT, METAL1, PSD, NWELL = (1, 0), (5, 0), (6, 0), (8, 0), (14, 0), (31, 0)
VIA1, METAL2, VIA2, METAL3, VIA3, METAL4 = (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0)
VIA4, METAL5, TOPVIA1, TOPMETAL1 = (66, 0), (67, 0), (125, 0), (126, 0)
LABEL = 25

# WIRING RULES, WITH MARGIN
WIRE = 0.2                 # Metal2 to Metal4 width
VIA = 0.19
TRACK_PITCH = 0.6
OUTER_PITCH = 1.5
SPINE_PITCH = 0.45         # Metal4 space 0.21 um
DEVICE_GAP = 0.5
CHANNEL_GAP = 0.6          # row edge to its first track
MIN_LENGTH = 0.8           # Metal2 to Metal4 minimum area is 0.144 um2
END_CAP = 0.15             # via centre to wire end
GATE_CONTACT = -0.45       # below the active area of every transistor

# MIM BANK
# MIM.f asks for 1.30 um2 a MIM and the 1.14 um square unit has 1.2996, so each unit is
# drawn 5 nm longer. LVS accepts the 0.4% as the same size.
MIM_SIDE = 1.145
PLATE_MARGIN = 0.6         # Metal5 around the MIM
MIM_PITCH = 2.6
BANK_COLUMNS = 6
BANK_ROWS = 6
TOPMETAL_SPACE = 1.8

# SWITCH ROW, THE TOP ONE
SWITCH_ROW = -1

# DEVICE VARIANTS
# name: (PCell, parameters); every MOS is one finger
VARIANTS = {
    "n4000_500": ("nmos", {"w": "4u", "l": "0.5u", "ng": "1"}),
    "n2000_130": ("nmos", {"w": "2u", "l": "0.13u", "ng": "1"}),
    "n1600_130": ("nmos", {"w": "1.6u", "l": "0.13u", "ng": "1"}),
    "n1000_130": ("nmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "n500_130": ("nmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "n300_130": ("nmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "n150_130": ("nmos", {"w": "0.15u", "l": "0.13u", "ng": "1"}),
    "n600_130": ("nmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    "n1200_130": ("nmos", {"w": "1.2u", "l": "0.13u", "ng": "1"}),
    "n2400_130": ("nmos", {"w": "2.4u", "l": "0.13u", "ng": "1"}),
    "p8000_250": ("pmos", {"w": "8u", "l": "0.25u", "ng": "1"}),
    "p4000_130": ("pmos", {"w": "4u", "l": "0.13u", "ng": "1"}),
    "p1500_130": ("pmos", {"w": "1.5u", "l": "0.13u", "ng": "1"}),
    "p1000_130": ("pmos", {"w": "1u", "l": "0.13u", "ng": "1"}),
    "p600_130": ("pmos", {"w": "0.6u", "l": "0.13u", "ng": "1"}),
    "p500_130": ("pmos", {"w": "0.5u", "l": "0.13u", "ng": "1"}),
    "p300_130": ("pmos", {"w": "0.3u", "l": "0.13u", "ng": "1"}),
    "cap_unit": ("cmim", {"w": "1.14u", "l": "1.145u"}),
    "tie_n": ("ntap1", {"w": "1u", "l": "1u"}),
    "tie_p": ("ptap1", {"w": "1u", "l": "0.3u"}),
}


def snap(value):
    return round(value / GRID) * GRID


# NETS OF EACH HALF
# Every terminal names a role; a half maps its roles to nets. Roles set the mirrored
# track and trunk positions, so matched devices are wired alike on both halves.
# Nets that switch against each other (x and xb, tap and req) are kept apart in this
# order, because adjacent tracks run for tens of um. In a channel the comparator nets
# come first, nearest the devices. The two grants, and q and qb, are split by a net that
# is quiet while they resolve, since a coupling between them counts twice.
BASE_ROLES = ["clk", "x", "vdd", "xb", "clk_b", "out_rise", "vss", "out_fall", "in", "pd", "pu"]
ROLES = list(BASE_ROLES)
for _edge in ("rise", "fall"):
    ROLES += [f"{_edge}.{name}" for name in ("own", "req", "other", "win", "mid", "set_mid", "out", "set", "tap",
                                              "out_other", "out_mid", "enable", "enable_b")]
    ROLES += [f"{_edge}.code{bit}" for bit in range(5)] + [f"{_edge}.b{bit}" for bit in range(5)]

DUMMY_CODES = ["vss", "vss", "vss", "vss", "vdd"]   # code 16

# In a crossing pair (the two grants of a mutex, q and qb of its latch) the nearer track
# changes sides between the pmos and nmos rows, so each net of the pair has the same
# neighbours and the same spine trunk length.
CROSSING_PAIRS = [("own", "other"), ("out", "out_other")]

# Nets that cross the spine, by their role in the P half, from the axis outwards and
# alternately right and left of it. The two grants of a comparator lie on opposite sides,
# between the supplies and trunks of the other comparator, so no clock runs beside them.
SPINE_ORDER = ["vdd", "vss", "rise.own", "rise.other", "fall.own", "fall.other",
               "clk", "clk_b", "rise.out", "rise.out_other", "fall.out", "fall.out_other"]

# Trunks over the devices, by an offset from the left edge of a device that the net
# serves. Metal4 is free there, so the tracks of these nets stay between their own devices.
INNER_TRUNKS = {"x": ("ma_n", -0.3), "xb": ("bf1_n", 0.9), "out_rise": ("br_n", 0.9), "out_fall": ("bf2_n", 0.85),
                "set": ("l_n1", -0.55), "req": ("l_n1", 0.05), "win": ("l_n2", 0.4),
                "enable": ("l_n1", 0.88), "enable_b": ("l_n2", 1.82)}


def comparator_side(edge, side):
    """Nets of one side of a time comparator: side p holds the set half of the latch and the trim bank."""
    prefix, other = f"xcomp_{edge}_", "n" if side == "p" else "p"
    latch = ("set_b", "ls", "q", "qb", "lq", "en_set") if side == "p" else ("reset_b", "lr", "qb", "q", "lb", "en_reset")
    nets = {"tap": f"tap_{edge}_{side}", "req": prefix + f"req_{side}", "own": prefix + f"grant_{side}b",
            "other": prefix + f"grant_{other}b", "mid": prefix + f"mid_{side}", "win": prefix + f"win_{side}",
            "set": prefix + latch[0], "set_mid": prefix + latch[1], "out": prefix + latch[2],
            "out_other": prefix + latch[3], "out_mid": prefix + latch[4],
            "enable": prefix + latch[5], "enable_b": prefix + latch[5] + "_b"}
    nets = {f"{edge}.{role}": net.replace(f"xcomp_{edge}_q", f"q_{edge}") if net.endswith("_q") else net
            for role, net in nets.items()}
    bank = f"{prefix}xtrim_b" if side == "p" else f"{prefix}xdummy_b"
    for bit in range(5):
        nets[f"{edge}.code{bit}"] = f"trim_{edge}_{bit}" if side == "p" else DUMMY_CODES[bit]
        nets[f"{edge}.b{bit}"] = f"{bank}{bit}"
    return nets


def half_nets(side):
    """Role to net for the P half (xvtc_p, left) or the N half (xvtc_n, right)."""
    vtc = f"xvtc_{side}_"
    nets = {"clk": "clk", "clk_b": "clk_b", "vdd": "vdd", "vss": "vss", "in": f"in{side}",
            "x": vtc + "x", "pd": vtc + "pd", "pu": vtc + "pu", "xb": vtc + "xb",
            "out_rise": f"rise_{side}", "out_fall": f"fall_{side}"}
    # the P half feeds the rising comparator's p side and the falling comparator's n side
    nets |= comparator_side("rise", side)
    nets |= comparator_side("fall", "n" if side == "p" else "p")
    return nets


# ROWS
# (instance, variant, drain, gate, source); ties have one terminal. Rows run from the
# outer edge towards the spine and are stacked from the bottom up. A row is (kind,
# devices, split), and the devices from split on are packed against the spine.
def comparator_rows(edge, side):
    """Input and output rows, then mutex rows, of one comparator side, each as (nmos, pmos)."""
    e = edge + "."
    clock = "clk" if edge == "rise" else "clk_b"
    source = "out_" + edge
    output = "p500_130" if side == "p" else "p300_130"
    body_n = [("i1_n", "n1600_130", e + "tap", source, "vss"),
              ("o_n1", "n500_130", e + "out", e + "set", e + "out_mid"),
              ("o_n2", "n500_130", e + "out_mid", e + "out_other", "vss"),
              ("d1_n", "n500_130", e + "enable_b", clock, "vss"),
              ("d2_n", "n500_130", e + "enable", e + "enable_b", "vss")]
    body_p = [("i1_p", "p4000_130", e + "tap", source, "vdd"),
              ("o_p1", output, e + "out", e + "set", "vdd"),
              ("o_p2", output, e + "out", e + "out_other", "vdd"),
              ("d1_p", "p1000_130", e + "enable_b", clock, "vdd"),
              ("d2_p", "p1000_130", e + "enable", e + "enable_b", "vdd")]

    # second inverter, gated set and filter beside the NAND pair, whose outputs cross the spine
    mutex_n = [("i2_n", "n500_130", e + "req", e + "tap", "vss"),
               ("l_n1", "n1000_130", e + "set", e + "win", e + "set_mid"),
               ("l_n2", "n1000_130", e + "set_mid", e + "enable", "vss"),
               ("f_n", "n300_130", e + "win", e + "own", "vss"),
               ("a4", "n1000_130", e + "mid", e + "other", "vss"),
               ("a3", "n1000_130", e + "own", e + "req", e + "mid")]
    mutex_p = [("i2_p", "p1500_130", e + "req", e + "tap", "vdd"),
               ("l_p1", "p300_130", e + "set", e + "win", "vdd"),
               ("l_p2", "p300_130", e + "set", e + "enable", "vdd"),
               ("f_p", "p500_130", e + "win", e + "own", e + "other"),
               ("a2", "p500_130", e + "own", e + "other", "vdd"),
               ("a1", "p500_130", e + "own", e + "req", "vdd")]
    prefix = f"{edge}_{side}_"
    return [[(prefix + name, *rest) for name, *rest in devices] for devices in (body_n, body_p, mutex_n, mutex_p)]


def half_rows(side):
    """The rows of one half, bottom up: the VTC in the middle, a comparator on either side
    of it and the switch row on top, under the banks."""
    rows = []
    switches = []
    for edge in ("rise", "fall"):
        switches += [(f"{edge}_s{bit}", f"n{150 * 2 ** bit}_130", f"{edge}.b{bit}", f"{edge}.code{bit}", "vss")
                     for bit in range(5)]
    rows.append(("n", switches, len(switches)))

    fall_body_n, fall_body_p, fall_mutex_n, fall_mutex_p = comparator_rows("fall", "n" if side == "p" else "p")
    rows += [("p", fall_mutex_p, 0), ("n", fall_mutex_n, 0), ("n", fall_body_n, 0), ("p", fall_body_p, 0)]

    # the clk_b inverter sits in the P half; the N half holds shorted dummies in its place
    inverter = ([("clk_b_n", "n500_130", "clk_b", "clk", "vss")], [("clk_b_p", "p1000_130", "clk_b", "clk", "vdd")])
    if side == "n":
        inverter = ([("clk_b_dummy_n", "n500_130", "vss", "vss", "vss")],
                    [("clk_b_dummy_p", "p1000_130", "vdd", "vdd", "vdd")])
    vtc_p = [("dummy_p_outer", "p8000_250", "vdd", "vdd", "vdd"),
             ("m4", "p8000_250", "x", "in", "pu"),
             ("dummy_p_inner", "p8000_250", "vdd", "vdd", "vdd"),
             ("m5", "p4000_130", "pu", "clk", "vdd"),
             ("ma_p", "p600_130", "x", "clk", "vdd"),
             ("br_p", "p1000_130", "out_rise", "x", "vdd"),
             ("bf1_p", "p1000_130", "xb", "x", "vdd"),
             ("bf2_p", "p1000_130", "out_fall", "xb", "vdd")] + inverter[1]
    vtc_n = [("dummy_n_outer", "n4000_500", "vss", "vss", "vss"),
             ("m1", "n4000_500", "x", "in", "pd"),
             ("dummy_n_inner", "n4000_500", "vss", "vss", "vss"),
             ("m2", "n2000_130", "pd", "clk", "vss"),
             ("ma_n", "n300_130", "x", "clk", "vss"),
             ("br_n", "n500_130", "out_rise", "x", "vss"),
             ("bf1_n", "n500_130", "xb", "x", "vss"),
             ("bf2_n", "n500_130", "out_fall", "xb", "vss")] + inverter[0]
    rows += [("p", vtc_p, len(vtc_p)), ("n", vtc_n, len(vtc_n))]

    # the first inverters sit next to the VTC and under its outputs
    rise_body_n, rise_body_p, rise_mutex_n, rise_mutex_p = comparator_rows("rise", side)
    rows += [("n", rise_body_n, 0), ("p", rise_body_p, 0), ("p", rise_mutex_p, 0), ("n", rise_mutex_n, 0)]
    return rows[::-1]


# PCELL GEOMETRY
def make_pcells(path):
    """Every variant from the kit's PCells, one at a time, in KLayout."""
    specs = json.dumps([[name, device, parameters] for name, (device, parameters) in VARIANTS.items()])
    environment = dict(os.environ)
    kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment["KLAYOUT_PATH"] = str(kit)
    path.parent.mkdir(parents=True, exist_ok=True)
    subprocess.run(["klayout", "-zz", "-rd", f"specs={specs}", "-rd", f"out={path}", "-r",
                    str(ROOT / "layout" / "pcells.py")], check=True, env=environment)


class Variant:
    """Where a PCell's active area, gate and source/drain strips lie, in its own um."""

    def __init__(self, cell):
        self.cell = cell
        boxes = {}
        for polygon in cell.polygons:
            boxes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        active = boxes.get(ACTIV, [((0, 0), (0, 0))])
        self.left = min(box[0][0] for box in active)
        self.right = max(box[1][0] for box in active)
        self.bottom = min(box[0][1] for box in active)
        self.top = max(box[1][1] for box in active)
        gates = sorted({(snap(b[0][0]), snap(b[0][1]), snap(b[1][0]), snap(b[1][1])) for b in boxes.get(GATPOLY, [])})
        self.gate = gates[0] if gates else None
        strips = {(snap(b[0][0]), snap(b[0][1]), snap(b[1][0]), snap(b[1][1])) for b in boxes.get(METAL1, [])}
        self.strips = sorted(strips)
        if self.gate and len(self.strips) != 2:
            raise ValueError(f"{cell.name}: expected two source/drain strips, found {len(self.strips)}")


# DRAWING
class Half:
    """Shapes of one half in local coordinates u (outer edge to spine) and v (up)."""

    def __init__(self, top, width, gap, mirror):
        self.top, self.width, self.gap, self.mirror = top, width, gap, mirror

    def x(self, u):
        offset = u - self.width - self.gap
        return -offset if self.mirror else offset

    def u_of(self, x):
        return (-x if self.mirror else x) + self.width + self.gap

    def rect(self, layer, u0, v0, u1, v1):
        x0, x1 = sorted((self.x(u0), self.x(u1)))
        self.top.add(gdstk.rectangle((snap(x0), snap(min(v0, v1))), (snap(x1), snap(max(v0, v1))),
                                     layer=layer[0], datatype=layer[1]))

    def square(self, layer, u, v, side):
        self.rect(layer, u - side / 2, v - side / 2, u + side / 2, v + side / 2)

    def place(self, cell, u, v):
        if self.mirror:
            self.top.add(gdstk.Reference(cell, (snap(self.x(u)), snap(v)), rotation=math.pi, x_reflection=True))
        else:
            self.top.add(gdstk.Reference(cell, (snap(self.x(u)), snap(v))))

    def label(self, layer, text, u, v):
        self.top.add(gdstk.Label(text, (snap(self.x(u)), snap(v)), layer=layer[0], texttype=LABEL))


def wire_vertical(half, layer, u, v0, v1):
    """A wire of minimum area between two via centres, with end caps."""
    low, high = min(v0, v1) - END_CAP, max(v0, v1) + END_CAP
    if high - low < MIN_LENGTH:
        low = high - MIN_LENGTH if v0 > v1 else low
        high = low + MIN_LENGTH
    half.rect(layer, u - WIRE / 2, low, u + WIRE / 2, high)


def wire_horizontal(half, layer, v, u0, u1):
    low, high = min(u0, u1) - END_CAP, max(u0, u1) + END_CAP
    if high - low < MIN_LENGTH:
        high = low + MIN_LENGTH
    half.rect(layer, low, v - WIRE / 2, high, v + WIRE / 2)


class Floorplan:
    """Positions shared by both halves: rows, tracks, trunks and banks.

    A track is keyed by its role, or by its net where both halves carry that net. Those
    tracks lie at the same height on both halves and meet across the spine, where one
    trunk joins them.
    """

    def __init__(self, variants):
        self.variants = variants
        self.halves = {side: half_rows(side) for side in ("p", "n")}
        self.nets = {side: half_nets(side) for side in ("p", "n")}
        self.shared = set(self.nets["p"].values()) & set(self.nets["n"].values())
        self.rows = []
        v = 0.0
        tie_width = 1.0
        for index, ((kind, devices_p, split), (_, devices_n, _)) in enumerate(zip(self.halves["p"], self.halves["n"])):
            widths = [max(self.span(a[1]), self.span(b[1])) for a, b in zip(devices_p, devices_n)]
            height = max(variants[d[1]].top for d in devices_p + devices_n)
            supply = "@" + ("vdd" if kind == "p" else "vss")
            gate_keys = self.ordered({self.key(side, d[3]) for side in ("p", "n") for d in self.halves[side][index][1]})
            channel_keys = self.ordered({self.key(side, role) for side in ("p", "n") for d in self.halves[side][index][1]
                                         for role in (d[2], d[4])} | {supply})
            if kind == "n":
                gate_keys, channel_keys = self.swapped(gate_keys), self.swapped(channel_keys)
            v += CHANNEL_GAP + TRACK_PITCH * (len(gate_keys) - 1) + 0.8
            gate_tracks = {key: v - 0.8 - TRACK_PITCH * n for n, key in enumerate(gate_keys)}
            base = v
            v += height + CHANNEL_GAP
            sd_tracks = {key: v + TRACK_PITCH * n for n, key in enumerate(channel_keys)}
            v += TRACK_PITCH * (len(channel_keys) - 1) + 0.6
            self.rows.append({"kind": kind, "base": base, "height": height, "widths": widths, "split": split,
                              "supply": supply, "gate": gate_tracks, "channel": sd_tracks})
        self.rows_top = v

        # trunks of one half: the input and the taps at the outer edge, the rest over
        # their own devices
        roles = [role for role in ROLES if role != "in" and self.needs_trunk(role)]
        inner = [role for role in roles if role.rpartition(".")[2] in INNER_TRUNKS]
        outer = [role for role in roles if role not in inner]
        self.trunk_u = {"in": 0.8}
        self.trunk_u |= {role: 1.8 + OUTER_PITCH * n for n, role in enumerate(outer)}
        self.tie_u = 1.8 + OUTER_PITCH * len(outer) + 0.6

        # device slots, from the tie towards the spine or packed against the spine edge
        for row in self.rows:
            row["slots"], u = [], self.tie_u + tie_width + 1.0
            for width in row["widths"][:row["split"]]:
                row["slots"].append(u)
                u += width + DEVICE_GAP
            row["end"] = u
            row["packed"] = sum(width + DEVICE_GAP for width in row["widths"][row["split"]:])
        self.width = max(row["end"] + row["packed"] for row in self.rows)
        for row in self.rows:
            if row["packed"]:
                u = self.width - row["packed"]
                for width in row["widths"][row["split"]:]:
                    row["slots"].append(u)
                    u += width + DEVICE_GAP
                row["end"] = self.width
        for role in inner:
            edge, _, name = role.rpartition(".")
            device, offset = INNER_TRUNKS[name]
            self.trunk_u[role] = self.slot_of(edge, device) + offset

        # spine trunks, alternately left and right of the axis
        order = [self.nets["p"][role] for role in SPINE_ORDER]
        if set(order) != self.shared:
            raise SystemExit(f"SPINE_ORDER does not list the nets that cross the spine: {sorted(self.shared ^ set(order))}")
        self.spine_x = {net: (-1) ** n * (SPINE_PITCH / 2 + SPINE_PITCH * (n // 2)) for n, net in enumerate(order)}
        self.spine_gap = SPINE_PITCH * (len(order) + 1) / 2 + 0.3

        # banks above the switch row, trim bank of the rising comparator below
        self.bank_u = self.tie_u
        self.bank_height = BANK_ROWS * MIM_PITCH - 0.26
        bank_v = self.rows_top + 1.0
        self.banks = {"rise": bank_v, "fall": bank_v + self.bank_height + TOPMETAL_SPACE + 1.0}

    def slot_of(self, edge, device):
        """Left edge of a device of the P half, by its name within a comparator or the VTC."""
        for (_, devices, _), row in zip(self.halves["p"], self.rows):
            for (name, *_), slot in zip(devices, row["slots"]):
                if name == device or edge and name.startswith(edge + "_") and name.endswith("_" + device):
                    return slot
        raise KeyError(f"{edge} {device}")

    def span(self, variant):
        v = self.variants[variant]
        return v.right - v.left

    def key(self, side, role):
        net = self.nets[side][role]
        return "@" + net if net in self.shared else role

    def rank(self, key):
        role = self.first_role("p", key[1:]) if key.startswith("@") else key
        return role in BASE_ROLES, ROLES.index(role)

    def ordered(self, keys):
        return sorted(keys, key=self.rank)

    def swapped(self, keys):
        """Keys with each crossing pair in the other order, as used in the nmos rows."""
        keys = list(keys)
        for edge in ("rise", "fall"):
            for first, second in CROSSING_PAIRS:
                pair = [self.key("p", f"{edge}.{first}"), self.key("p", f"{edge}.{second}")]
                if all(key in keys for key in pair):
                    a, b = (keys.index(key) for key in pair)
                    keys[a], keys[b] = keys[b], keys[a]
        return keys

    def channels_of(self, side, net):
        """(row, kind, key) of every track that carries net in a half."""
        found = []
        for index, row in enumerate(self.rows):
            for kind in ("gate", "channel"):
                for key in row[kind]:
                    if self.net_of(side, key) == net and self.has_terminal(side, index, kind, key):
                        found.append((index, kind, key))
        return found

    def net_of(self, side, key):
        return key[1:] if key.startswith("@") else self.nets[side][key]

    def has_terminal(self, side, index, kind, key):
        _, devices, _ = self.halves[side][index]
        if kind == "gate":
            return any(self.key(side, d[3]) == key for d in devices)
        return any(key in (self.key(side, d[2]), self.key(side, d[4])) for d in devices) or key == self.rows[index]["supply"]

    def needs_trunk(self, role):
        for side in ("p", "n"):
            net = self.nets[side][role]
            if net in self.shared or self.first_role(side, net) != role:
                continue
            if len(self.channels_of(side, net)) > 1 or ".tap" in role:
                return True
        return False

    def first_role(self, side, net):
        return next(role for role in ROLES if self.nets[side][role] == net)


def draw_device(half, variant, u, v, terminals, tracks):
    """Place a transistor and wire its drain, gate and source to their tracks."""
    cell = variant.cell
    origin_u = u - variant.left
    half.place(cell, origin_u, v - variant.bottom)
    drain, gate, source = terminals
    (gate_tracks, channel_tracks) = tracks
    vias = []
    for strip, key in zip(variant.strips, (drain, source)):
        center = origin_u + (strip[0] + strip[2]) / 2
        via_v = v - variant.bottom + strip[3] - 0.15
        half.rect(METAL1, center - 0.13, via_v - 0.2, center + 0.13, via_v + 0.15)
        half.square(VIA1, center, via_v, VIA)
        track = channel_tracks[key]
        wire_vertical(half, METAL2, center, via_v, track)
        half.square(VIA2, center, track, VIA)
        vias.append((track, center, key))
    g0, g1 = origin_u + variant.gate[0], origin_u + variant.gate[2]
    center = (g0 + g1) / 2
    contact_v = v + GATE_CONTACT
    pad = max(0.15, (g1 - g0) / 2)
    half.rect(GATPOLY, g0, v - variant.bottom + variant.gate[1] + 0.01, g1, contact_v)
    half.rect(GATPOLY, center - pad, contact_v - 0.15, center + pad, contact_v + 0.15)
    half.square(CONT, center, contact_v, 0.16)
    half.rect(METAL1, center - 0.15, contact_v - 0.17, center + 0.15, contact_v + 0.17)
    half.square(VIA1, center, contact_v, VIA)
    track = gate_tracks[gate]
    wire_vertical(half, METAL2, center, contact_v, track)
    half.square(VIA2, center, track, VIA)
    return vias + [(track, center, gate)]


def draw_half(top, plan, side, variants):
    half = Half(top, plan.width, plan.spine_gap, mirror=side == "n")
    # (v of track, key) -> [u of vias]
    tracks = {}

    for index, ((kind, devices, _), row) in enumerate(zip(plan.halves[side], plan.rows)):
        base = row["base"]

        # well tie at the outer end
        tie = variants["tie_n" if kind == "p" else "tie_p"]
        tie_u = plan.tie_u
        half.place(tie.cell, tie_u - tie.left, base - tie.bottom)
        tie_strip = tie.strips[0]
        tie_center_u = tie_u - tie.left + (tie_strip[0] + tie_strip[2]) / 2
        tie_v = base - tie.bottom + tie_strip[3] - 0.13
        half.square(VIA1, tie_center_u, tie_v, VIA)
        track_v = row["channel"][row["supply"]]
        wire_vertical(half, METAL2, tie_center_u, tie_v, track_v)
        half.square(VIA2, tie_center_u, track_v, VIA)
        tracks.setdefault((track_v, row["supply"]), []).append(tie_center_u)

        for (name, variant_name, drain, gate, source), slot in zip(devices, row["slots"]):
            keys = [plan.key(side, role) for role in (drain, gate, source)]
            for track_v, via_u, key in draw_device(half, variants[variant_name], slot, base, keys, (row["gate"], row["channel"])):
                tracks.setdefault((track_v, key), []).append(via_u)

        if kind == "p":
            first = row["slots"][0] - 0.5
            last = row["end"] - DEVICE_GAP + 0.5
            half.rect(NWELL, tie_u - 0.6, base - 0.6, last, base + row["height"] + 0.6)
            half.rect(PSD, first, base - 0.3, last - 0.3, base + row["height"] + 0.3)

    # banks and their risers
    risers = draw_banks(half, plan, side, variants)

    # tracks, to the trunks of this half or across the spine
    trunk_spans, spine_spans = {}, {}
    for (track_v, key), vias in tracks.items():
        net = plan.net_of(side, key)
        ends = list(vias)
        if key.startswith("@"):
            ends.append(half.u_of(plan.spine_x[net]))
            spine_spans.setdefault(net, set()).add(track_v)
        elif plan.first_role(side, net) in plan.trunk_u:
            trunk_role = plan.first_role(side, net)
            trunk = plan.trunk_u[trunk_role]
            half.square(VIA3, trunk, track_v, VIA)
            ends.append(trunk)
            trunk_spans.setdefault(trunk_role, []).append(track_v)
        for riser_u, riser_role in risers:
            if riser_role == key:
                half.square(VIA3, riser_u, track_v, VIA)
                ends.append(riser_u)
        wire_horizontal(half, METAL3, track_v, min(ends), max(ends))
    return half, trunk_spans, spine_spans


def bank_layout():
    """(column, row, bit) of the 31 unit capacitors, bit 4 at the bottom."""
    places = []
    for bit, count, start in ((4, 16, 0), (3, 8, 16), (2, 4, 24), (1, 2, 28), (0, 1, 30)):
        for n in range(count):
            position = start + n
            places.append((position % BANK_COLUMNS, position // BANK_COLUMNS, bit))
    return places


# riser column and offset inside the plate, for each edge and bit
RISERS = {"rise": {0: (0, 0.5), 1: (4, 0.5), 2: (2, 0.5), 3: (5, 0.5), 4: (1, 0.5)},
          "fall": {0: (0, 1.5), 1: (5, 1.5), 2: (3, 0.5), 3: (4, 1.5), 4: (1, 1.5)}}


def draw_banks(half, plan, side, variants):
    """Trim or dummy bank of each edge: bottom plates on Metal5, one TopMetal1 sheet on the tap."""
    cap = variants["cap_unit"]
    risers = []
    for edge, bank_v in plan.banks.items():
        places = bank_layout()
        bits = {(column, row): bit for column, row, bit in places}
        for column, row, bit in places:
            u = plan.bank_u + column * MIM_PITCH
            v = bank_v + row * MIM_PITCH
            half.place(cap.cell, u + PLATE_MARGIN, v + PLATE_MARGIN)
            plate = MIM_SIDE + 2 * PLATE_MARGIN
            if bits.get((column + 1, row)) == bit:
                half.rect(METAL5, u + plate - 0.1, v, u + MIM_PITCH + 0.1, v + plate)
            if bits.get((column, row + 1)) == bit:
                half.rect(METAL5, u, v + plate - 0.1, u + plate, v + MIM_PITCH + 0.1)

        # top plates and the tap trunk
        sheet_u0 = plan.bank_u + PLATE_MARGIN - 0.06
        sheet_u1 = plan.bank_u + (BANK_COLUMNS - 1) * MIM_PITCH + PLATE_MARGIN + MIM_SIDE + 0.06
        sheet_v0 = bank_v + PLATE_MARGIN - 0.06
        sheet_v1 = bank_v + (BANK_ROWS - 1) * MIM_PITCH + PLATE_MARGIN + MIM_SIDE + 0.06
        half.rect(TOPMETAL1, sheet_u0, sheet_v0, sheet_u1, sheet_v1)
        trunk = plan.trunk_u[f"{edge}.tap"]
        pad_v = sheet_v0 + 1.0
        half.rect(TOPMETAL1, trunk - 1.0, pad_v - 1.0, sheet_u0 + 0.5, pad_v + 1.0)
        half.square(TOPVIA1, trunk, pad_v, 0.42)
        half.square(METAL5, trunk, pad_v, 0.8)
        half.square(VIA4, trunk, pad_v, VIA)
        plan_spans = plan.tap_pads.setdefault(side, {})
        plan_spans[f"{edge}.tap"] = pad_v

        # one riser a bit, from the switch's drain track to a plate's lower margin
        for bit, (column, offset) in RISERS[edge].items():
            row = min(r for c, r, b in places if b == bit and c == column)
            riser_u = plan.bank_u + column * MIM_PITCH + offset
            plate_v = bank_v + row * MIM_PITCH + 0.3
            role = f"{edge}.b{bit}"
            track_v = plan.rows[SWITCH_ROW]["channel"][role]
            half.square(VIA4, riser_u, plate_v, VIA)
            wire_vertical(half, METAL4, riser_u, track_v, plate_v)
            risers.append((riser_u, role))
    return risers


def draw_trunks(halves, plan, spans):
    """Metal4 trunks of each half, up to the tap pads where they serve a bank."""
    for side, half in halves.items():
        for role, track_vs in spans[side].items():
            ends = list(track_vs)
            if role in plan.tap_pads[side]:
                ends.append(plan.tap_pads[side][role])
            wire_vertical(half, METAL4, plan.trunk_u[role], min(ends), max(ends))


def build(gds_path):
    pcells = BUILD / "pcells.gds"
    make_pcells(pcells)
    source = gdstk.read_gds(str(pcells))
    variants = {cell.name: Variant(cell) for cell in source.cells if cell.name in VARIANTS}
    missing = set(VARIANTS) - set(variants)
    if missing:
        raise SystemExit(f"KLayout made no cell for {sorted(missing)}")

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for cell in source.cells:
        library.add(cell)
    top = library.new_cell("slice")

    plan = Floorplan(variants)
    plan.tap_pads = {}
    halves, spans, spine = {}, {}, {}
    for side in ("p", "n"):
        halves[side], spans[side], crossing = draw_half(top, plan, side, variants)
        for net, track_vs in crossing.items():
            spine.setdefault(net, set()).update(track_vs)
    draw_trunks(halves, plan, spans)

    # spine trunks
    for net, track_vs in spine.items():
        x = plan.spine_x[net]
        for track_v in track_vs:
            top.add(gdstk.rectangle((snap(x - VIA / 2), snap(track_v - VIA / 2)), (snap(x + VIA / 2), snap(track_v + VIA / 2)),
                                    layer=VIA3[0], datatype=VIA3[1]))
        low, high = min(track_vs) - END_CAP, max(track_vs) + END_CAP
        top.add(gdstk.rectangle((snap(x - WIRE / 2), snap(low)), (snap(x + WIRE / 2), snap(max(high, low + MIN_LENGTH))),
                                layer=METAL4[0], datatype=METAL4[1]))

    # port labels, each on its trunk or track
    labelled = set()
    for net, track_vs in spine.items():
        if is_port(net):
            top.add(gdstk.Label(net, (snap(plan.spine_x[net]), snap(min(track_vs))), layer=METAL4[0], texttype=LABEL))
            labelled.add(net)
    for side, half in halves.items():
        nets = plan.nets[side]
        for role, track_vs in spans[side].items():
            net = nets[role]
            if is_port(net) and net not in labelled:
                half.label(METAL4, net, plan.trunk_u[role], min(track_vs))
                labelled.add(net)
        for edge in ("rise", "fall"):
            for bit in range(5):
                net = nets[f"{edge}.code{bit}"]
                if is_port(net) and net not in labelled:
                    track_v = plan.rows[SWITCH_ROW]["gate"][f"{edge}.code{bit}"]
                    slot = plan.rows[SWITCH_ROW]["slots"][(0 if edge == "rise" else 5) + bit]
                    variant = variants[f"n{150 * 2 ** bit}_130"]
                    half.label(METAL3, net, slot - variant.left + (variant.gate[0] + variant.gate[2]) / 2, track_v)
                    labelled.add(net)
    ports = set(PORTS)
    if labelled != ports:
        raise SystemExit(f"ports without a label: {sorted(ports - labelled)}; labels that are no port: {sorted(labelled - ports)}")

    gds_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(gds_path))
    return top


PORTS = ["inp", "inn", "clk"] + [f"trim_rise_{bit}" for bit in range(5)] + [f"trim_fall_{bit}" for bit in range(5)] + \
        ["tap_rise_p", "tap_rise_n", "tap_fall_p", "tap_fall_n", "q_rise", "q_fall", "vdd", "vss"]


def is_port(net):
    return net in PORTS


def snapshot(gds_path, png_path):
    environment = dict(os.environ)
    kit = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
    environment["KLAYOUT_PATH"] = str(kit)
    subprocess.run(["klayout", "-zz", "-rd", f"gds={gds_path}", "-rd", f"png={png_path}",
                    "-rd", f"layers={kit / 'tech' / 'sg13g2.lyp'}", "-r", str(ROOT / "layout" / "snapshot.py")],
                   check=True, env=environment)


def main():
    gds_path = BUILD / "slice.gds"
    top = build(gds_path)
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{gds_path.relative_to(ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um")
    if "--no-png" not in sys.argv:
        snapshot(gds_path, ROOT / "doc" / "slice_layout.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
