import fcntl
import os
import sys
from pathlib import Path

KIT = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/python"
sys.path += [str(KIT), str(KIT / "pycell4klayout-api/source/python")]
import klayout.db as db  # noqa: E402

# Import the kit's PCell library under a lock, because its import writes and then removes
# one fixed file in /tmp, and two layout builds at once made the second fail.
with open("/tmp/sg13g2_pycell_lib.lock", "w") as lock:
    fcntl.flock(lock, fcntl.LOCK_EX)
    import sg13g2_pycell_lib  # noqa: E402,F401

OUT = Path(__file__).resolve().parent.parent / "build/gds/tsense_core.gds"
LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "label": (10, 25)}

# npn array of 8 x 8 groups of 3 x 3 units with a ring of dummies
UNITS = 26
PITCH_X, PITCH_Y = 6.0, 6.5

# MOS rows
TRACK = 0.8
TRACK_WIDTH = 0.4
GAP = 0.6
FINGER_SPACE = 1.2
ROW_SPACE = 3.0

# buses, one M3 column a net, left of the array
NETS = ["vss", "emitter", "ibe1", "ibe8", "tail", "outn", "outp", "load_gate", "itail", "mirror",
        "trim0", "trim1", "trim2", "trim3", "vdd"] + [f"gate_{side}{bit}" for side in ("outn", "outp") for bit in range(4)]
LABELS = ["vdd", "vss", "load_gate", "ibe1", "ibe8", "itail", "trim3", "trim2", "trim1", "trim0",
          "outp", "outn", "tail", "emitter"]
BUS_PITCH = 1.5
BUS_WIDTH = 0.8

layout = db.Layout()
top = layout.create_cell("tsense_core")
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(name, "SG13_dev", params)
    return pcells[key]


def grid(value):
    return round(value / 0.005) * 0.005


def place(cell, x, y, rotation=db.DTrans.R0):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(grid(x), grid(y)))))


def box(name, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(name, x, y, size=0.19):
    x, y = grid(x), grid(y)
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


array_left = -PITCH_X / 2 - 0.35
bus_x = {net: array_left - 2.0 - BUS_PITCH * k for k, net in enumerate(NETS)}
bus_span = {}
first_track = {}


def track(net, y, right, width=TRACK_WIDTH, left=None):
    """Metal2 strap from the net's bus to x = right, with its Via2 on the bus."""
    x = bus_x[net]
    box("Metal2", x - 0.4 if left is None else left, y - width / 2, right, y + width / 2)
    via("Via2", x, y)
    low, high = bus_span.get(net, (y, y))
    bus_span[net] = (min(low, y), max(high, y))
    first_track.setdefault(net, (x + 0.6, y))


# npn array
# The npn13G2 cell has its collector strip at y = 1.01 to 1.25 um, its base strip at
# -1.26 to -1.02 um and its emitter Metal2 between them.
def unit_kind(column, row):
    if column in (0, UNITS - 1) or row in (0, UNITS - 1):
        return "dummy"
    return "one" if (column - 1) % 3 == 1 and (row - 1) % 3 == 1 else "eight"


npn = pcell("npn13G2")
tie = pcell("ptap1")
array_right = (UNITS - 1) * PITCH_X + 1.0
ibe_left = min(bus_x["ibe1"], bus_x["ibe8"]) - 0.4
for row in range(UNITS):
    y = row * PITCH_Y
    for column in range(UNITS):
        x = column * PITCH_X
        kind = unit_kind(column, row)
        place(npn, x, y)
        # collector to base
        box("Metal1", x - 1.5, y - 1.26, x - 1.2, y + 1.25)
        box("Metal1", x - 1.5, y + 1.01, x - 0.9, y + 1.25)
        box("Metal1", x - 1.5, y - 1.26, x - 0.95, y - 1.02)
        if kind == "dummy":
            # collector, base and emitter to the vss strap above
            box("Metal1", x - 0.2, y - 1.26, x + 0.2, y + 3.65)
            via("Via1", x, y + 3.45)
        else:
            via("Via1", x + 0.5, y + 1.13 if kind == "one" else y - 1.14)
            via("Via2", x, y)
    if 0 < row < UNITS - 1:
        # ibe1 over the collectors, ibe8 over the bases, both of one length and width
        # Keep them 0.24 um from the emitter Metal2, the spacing of wide lines.
        track("ibe1", y + 1.235, array_right, 0.45, ibe_left)
        track("ibe8", y - 1.25, array_right, 0.45, ibe_left)
    # vss strap in the merged substrate rings above the row
    track("vss", y + 3.45, array_right)
    if row < UNITS - 1:
        for column in range(0, UNITS - 1, 3):
            place(tie, column * PITCH_X + 3.0 - 0.39, y + 3.475 - 0.39)
            via("Via1", column * PITCH_X + 3.0, y + 3.45)
emitter_y = -5.0
track("emitter", emitter_y, (UNITS - 2) * PITCH_X + 0.5, 1.0)
for column in range(1, UNITS - 1):
    x = column * PITCH_X
    box("Metal3", x - 0.5, emitter_y - 0.5, x + 0.5, (UNITS - 2) * PITCH_Y + 0.5)
    via("Via2", x, emitter_y)


# MOS rows
def finger(kind, w, l, bottom, top_net, gate):
    return {"kind": kind, "w": w, "l": l, "bottom": bottom, "top": top_net, "gate": gate,
            "width": w, "height": l + 0.68}


def resistor(bottom, top_net):
    return {"kind": "rhigh", "bottom": bottom, "top": top_net, "gate": None, "width": 0.9, "height": 3.22}


def unique(nets):
    return list(dict.fromkeys(net for net in nets if net is not None))


def row(y_top, elements, tie_net="vss"):
    """One row of elements with its tie strips, straps and jogs; returns its lower edge."""
    tie_height = 1.0 if tie_net == "vdd" else 0.78
    near = unique(e["bottom"] for e in elements if e["bottom"] != tie_net)
    lower = near + [net for net in unique(e["gate"] for e in elements) if net not in near + [tie_net]]
    upper = unique(e["top"] for e in elements if e["top"] != tie_net)
    zone = max(e["height"] for e in elements)
    height = 2 * (tie_height + 2 * GAP) + TRACK * (len(lower) + len(upper)) + zone
    y0 = y_top - height
    x0 = array_left + 1.0
    x_end = x0 + sum(e["width"] + FINGER_SPACE for e in elements)

    # tie strips and their vss or vdd straps
    ties = []
    for tie_y in (y0, y_top - tie_height):
        if tie_net == "vdd":
            place(pcell("ntap1", w=f"{x_end - x0 + 1:.2f}u", l="1u"), x0 - 1.0, tie_y)
        else:
            place(pcell("ptap1", w=f"{x_end - x0 + 1:.2f}u", l="0.78u"), x0 - 1.0, tie_y)
        ties.append(tie_y + tie_height / 2)
        track(tie_net, ties[-1], x_end)
        for k in range(int((x_end - x0) / 4)):
            via("Via1", x0 + 4 * k, ties[-1])
    if tie_net == "vdd":
        box("NWell", x0 - 1.6, y0 - 0.6, x_end + 0.6, y_top + 0.6)

    zone_y = y0 + tie_height + 2 * GAP + TRACK * len(lower)
    lower_y = {net: zone_y - GAP - TRACK * (k + 0.5) for k, net in enumerate(lower)}
    upper_y = {net: zone_y + zone + GAP + TRACK * (k + 0.5) for k, net in enumerate(upper)}
    lower_y[tie_net], upper_y[tie_net] = ties
    for net, y in list(lower_y.items())[:-1] + list(upper_y.items())[:-1]:
        track(net, y, x_end)

    def jog(x, y_from, y_to):
        box("Metal1", x - 0.15, y_from, x + 0.15, y_to - 0.2 if y_to < y_from else y_to + 0.2)
        # a jog to a tie strip joins the strip's own Metal1
        if y_to not in ties:
            via("Via1", x, y_to)

    x = x0
    for e in elements:
        w = e["width"]
        centre = x + w / 2
        if e["kind"] == "rhigh":
            place(pcell("rhigh", w="0.5u", l="2u"), x + 0.2, zone_y + 0.61)
            jog(centre, zone_y + 0.46, lower_y[e["bottom"]])
            jog(centre, zone_y + 2.76, upper_y[e["top"]])
        else:
            cell = pcell(e["kind"], w=f"{w}u", l=f"{e['l']}u", ng=1)
            # channel length vertical
            place(cell, x, zone_y, db.DTrans.M45)
            span = e["height"]
            # gate contacts on a poly strip beside the channel
            box("GatPoly", x + w, zone_y + 0.34, x + w + 0.62, zone_y + span - 0.34)
            contacts = max(1, int((span - 0.68 - 0.3) / 1.0))
            step = (span - 0.68) / contacts
            for k in range(contacts):
                y = zone_y + 0.34 + step * (k + 0.5)
                via("Cont", x + w + 0.38, y, 0.16)
            gate_y = lower_y[e["gate"]]
            box("Metal1", x + w + 0.23, gate_y - 0.2, x + w + 0.53, zone_y + span - 0.34)
            if gate_y not in ties:
                via("Via1", x + w + 0.38, gate_y)
            jog(centre, zone_y + 0.23, lower_y[e["bottom"]])
            jog(centre, zone_y + span - 0.23, upper_y[e["top"]])
        x += w + FINGER_SPACE
    return y0


def pair_row(pattern):
    side = {"A": ("outn", "ibe1"), "B": ("outp", "ibe8")}
    dummy = finger("nmos", 6, 25, "vss", "vss", "vss")
    return [dummy] + [finger("nmos", 6, 25, "tail", *side[device]) for device in pattern] + [dummy]


y = emitter_y - 2.0
# pair, ABBA along a row, rows mirrored
for pattern in ("ABBA" * 5, "BAAB" * 5, "ABBA" * 5, "BAAB" * 5):
    y = row(y, pair_row(pattern)) - ROW_SPACE

# tail fingers around the mirror's, then the replica
tail = [finger("nmos", 4, 25, "vss", "tail", "itail")] * 5
mirror = [finger("nmos", 4, 25, "vss", "mirror", "itail")] * 2
replica = [finger("nmos", 6, 25, "itail", "mirror", "ibe1")] * 16
y = row(y, tail + mirror + tail + replica) - ROW_SPACE

# loads and trim fingers, sides alternating
units = [0] + [1] * 2 + [2] * 4 + [3] * 8
loads = [finger("nmos", 7.965, 25, side, "load_gate", "load_gate") for side in ("outn", "outp", "outn", "outp")]
trims = [finger("nmos", 0.5, 25, side, "load_gate", f"gate_{side}{bit}") for bit in units for side in ("outn", "outp")]
y = row(y, loads + trims) - ROW_SPACE

# trim drivers and the emitter lift
pull_down = [finger("nmos", 0.5, 0.5, side, f"gate_{side}{bit}", f"trim{bit}") for bit in range(4) for side in ("outn", "outp")]
y = row(y, pull_down + [resistor("emitter", "vss")]) - ROW_SPACE
pull_up = [finger("pmos", 0.5, 0.5, "load_gate", f"gate_{side}{bit}", f"trim{bit}") for bit in range(4) for side in ("outn", "outp")]
y = row(y, pull_up, tie_net="vdd")

# buses, those of the npn nodes of one length
ends = bus_span["ibe1"] + bus_span["ibe8"]
bus_span["ibe1"] = bus_span["ibe8"] = (min(ends), max(ends))
for net, (low, high) in bus_span.items():
    x = bus_x[net]
    box("Metal3", x - BUS_WIDTH / 2, low - 0.4, x + BUS_WIDTH / 2, high + 0.4)

for net in LABELS:
    x, y = first_track[net]
    top.shapes(layer["label"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

OUT.parent.mkdir(parents=True, exist_ok=True)
options = db.SaveLayoutOptions()
options.write_context_info = False
layout.write(str(OUT), options)
print(f"{OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
