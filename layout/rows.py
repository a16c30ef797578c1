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

BUILD = Path(__file__).resolve().parent.parent / "build/gds"
LAYERS = {"GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0), "label": (10, 25)}

# MOS rows
TRACK = 0.8
TRACK_WIDTH = 0.4
GAP = 0.6
FINGER_SPACE = 1.2
ROW_SPACE = 3.0

# buses, one M3 column a net, left of the rows
BUS_PITCH = 1.5
BUS_WIDTH = 0.8

# npn13G2 units at the tightest pitch whose substrate rings merge and pass the deck
PITCH_X, PITCH_Y = 6.0, 6.5

# The smallest MOS fingers keep the kit's 0.3 um contact head, which sets their drawn width.
CONTACT_HEAD = 0.3


def grid(value):
    return round(value / 0.005) * 0.005


def finger(kind, w, l, bottom, top, gate):
    return {"kind": kind, "w": w, "l": l, "bottom": bottom, "top": top, "gate": gate,
            "width": max(w, CONTACT_HEAD), "height": l + 0.68}


def lying_finger(kind, w, l, bottom, top, gate):
    """A long, narrow finger with its channel along the row, bottom on the left and top on the right."""
    return {"kind": kind, "lying": True, "w": w, "l": l, "bottom": bottom, "top": top, "gate": gate,
            "width": l + (0.68 if w >= CONTACT_HEAD else 0.74), "height": 1.3}


def resistor(bottom, top, l=2, segments=1):
    """rhigh of w = 0.5 um in straight segments joined end to end, bottom to top."""
    return {"kind": "rhigh", "l": l, "segments": segments, "bottom": bottom, "top": top, "gate": None,
            "width": 0.9 * segments + FINGER_SPACE * (segments - 1), "height": l + 1.22}


def capacitor(bottom, top, size=8):
    """cap_cmim with its Metal5 plate on bottom and its TopMetal1 plate on top."""
    return {"kind": "cmim", "size": size, "bottom": bottom, "top": top, "gate": None,
            "width": size + 4.6, "height": size + 1.2}


def unique(nets):
    return list(dict.fromkeys(net for net in nets if net is not None))


class Drawing:
    """A top cell with the kit's PCells and plain shapes on the grid."""

    def __init__(self, name, layout=None):
        self.name = name
        self.layout = layout or db.Layout()
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}
        self.pcells = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            self.pcells[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.pcells[key]

    def place(self, cell, x, y, rotation=db.DTrans.R0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(grid(x), grid(y)))))

    def box(self, name, x1, y1, x2, y2):
        x1, y1, x2, y2 = map(grid, (x1, y1, x2, y2))
        self.top.shapes(self.layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def via(self, name, x, y, size=0.19):
        x, y = grid(x), grid(y)
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def write(self):
        """The GDS in build/gds, with the kit's PCells as plain cells; returns its path."""
        path = BUILD / f"{self.name}.gds"
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.write_context_info = False
        self.layout.write(str(path), options)
        box = self.top.dbbox()
        print(f"{path}: {box.width():.1f} x {box.height():.1f} um")
        return path

    def stack(self, x, y):
        """Vias from Metal1 up to Metal5 at one point, with pads between."""
        for via_name, metal in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4"), ("Via4", "Metal5")):
            self.via(via_name, x, y)
            self.box(metal, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


class Block(Drawing):
    def __init__(self, name, nets, left, full_tracks=False):
        super().__init__(name)
        self.full_tracks = full_tracks
        self.left = left
        self.bus_x = {net: left - 2.0 - BUS_PITCH * k for k, net in enumerate(nets)}
        self.bus_span = {}
        self.first_track = {}

    def track(self, net, y, right, width=TRACK_WIDTH, left=None):
        """Metal2 strap from the net's bus to x = right, with its Via2 on the bus."""
        x = self.bus_x[net]
        self.box("Metal2", x - 0.4 if left is None else left, y - width / 2, right, y + width / 2)
        self.via("Via2", x, y)
        low, high = self.bus_span.get(net, (y, y))
        self.bus_span[net] = (min(low, y), max(high, y))
        self.first_track.setdefault(net, (x + 0.6, y))

    def npn_array(self, columns, rows, kind, collector, base, emitter, emitter_y):
        """npn13G2 units at the merged-ring pitch, each with its Via1 under its row's straps.

        kind(column, row) is "dummy", or the terminals that rise to the straps: "collector"
        with the collector joined to the base, "base" likewise, or "collector base" for a
        unit whose collector has a strap of its own.
        """
        # The npn13G2 cell has its collector strip at y = 1.01 to 1.25 um, its base strip at
        # -1.26 to -1.02 um and its emitter Metal2 between them.
        npn = self.pcell("npn13G2")
        tie = self.pcell("ptap1")
        right = (columns - 1) * PITCH_X + 1.0
        strap_left = min(self.bus_x[collector], self.bus_x[base]) - 0.4
        for row in range(rows):
            y = row * PITCH_Y
            for column in range(columns):
                x = column * PITCH_X
                terminals = kind(column, row)
                self.place(npn, x, y)
                if terminals == "dummy":
                    # collector to base, then collector, base and emitter to the vss strap above
                    self.collector_to_base(x, y)
                    self.box("Metal1", x - 0.2, y - 1.26, x + 0.2, y + 3.65)
                    self.via("Via1", x, y + 3.45)
                    continue
                if len(terminals.split()) == 1:
                    self.collector_to_base(x, y)
                if "collector" in terminals:
                    self.via("Via1", x + 0.5, y + 1.13)
                if "base" in terminals:
                    self.via("Via1", x + 0.5, y - 1.14)
                self.via("Via2", x, y)
            if 0 < row < rows - 1:
                # collector strap over the collectors, base strap over the bases, of one length and width
                # Keep them 0.24 um from the emitter Metal2, the spacing of wide lines.
                self.track(collector, y + 1.235, right, 0.45, strap_left)
                self.track(base, y - 1.25, right, 0.45, strap_left)
            # vss strap in the merged substrate rings above the row
            self.track("vss", y + 3.45, right)
            if row < rows - 1:
                for column in range(0, columns - 1, 3):
                    self.place(tie, column * PITCH_X + 3.0 - 0.39, y + 3.475 - 0.39)
                    self.via("Via1", column * PITCH_X + 3.0, y + 3.45)
        self.track(emitter, emitter_y, (columns - 2) * PITCH_X + 0.5, 1.0)
        for column in range(1, columns - 1):
            x = column * PITCH_X
            self.box("Metal3", x - 0.5, emitter_y - 0.5, x + 0.5, (rows - 2) * PITCH_Y + 0.5)
            self.via("Via2", x, emitter_y)

    def collector_to_base(self, x, y):
        self.box("Metal1", x - 1.5, y - 1.26, x - 1.2, y + 1.25)
        self.box("Metal1", x - 1.5, y + 1.01, x - 0.9, y + 1.25)
        self.box("Metal1", x - 1.5, y - 1.26, x - 0.95, y - 1.02)

    def row(self, y_top, elements, tie_net="vss"):
        """One row of elements with its tie strips, straps and jogs; returns its lower edge."""
        tie_height = 1.0 if tie_net == "vdd" else 0.78
        near = unique(e["bottom"] for e in elements if e["bottom"] != tie_net)
        lower = near + [net for net in unique(e["gate"] for e in elements) if net not in near + [tie_net]]
        upper = unique(e["top"] for e in elements if e["top"] != tie_net)
        zone = max(e["height"] for e in elements)
        height = 2 * (tie_height + 2 * GAP) + TRACK * (len(lower) + len(upper)) + zone
        y0 = y_top - height
        x0 = self.left + 1.0
        x_end = x0 + sum(e["width"] + FINGER_SPACE for e in elements)

        # tie strips and their vss or vdd straps
        ties = []
        for tie_y in (y0, y_top - tie_height):
            if tie_net == "vdd":
                self.place(self.pcell("ntap1", w=f"{x_end - x0 + 1:.2f}u", l="1u"), x0 - 1.0, tie_y)
            else:
                self.place(self.pcell("ptap1", w=f"{x_end - x0 + 1:.2f}u", l="0.78u"), x0 - 1.0, tie_y)
            ties.append(tie_y + tie_height / 2)
            self.track(tie_net, ties[-1], x_end)
            for k in range(max(1, int((x_end - x0) / 4))):
                self.via("Via1", x0 + 4 * k, ties[-1])
        if tie_net == "vdd":
            self.box("NWell", x0 - 1.6, y0 - 0.6, x_end + 0.6, y_top + 0.6)

        zone_y = y0 + tie_height + 2 * GAP + TRACK * len(lower)
        lower_y = {net: zone_y - GAP - TRACK * (k + 0.5) for k, net in enumerate(lower)}
        upper_y = {net: zone_y + zone + GAP + TRACK * (k + 0.5) for k, net in enumerate(upper)}
        lower_y[tie_net], upper_y[tie_net] = ties
        # each strap ends past the last element on its net, unless the block keeps them whole
        reach = {}
        x = x0
        for e in elements:
            for net in (e["bottom"], e["top"], e["gate"]):
                reach[net] = x + e["width"] + FINGER_SPACE
            if e.get("lying"):
                reach[e["gate"]] = x + e["width"] / 2 + FINGER_SPACE
                reach[e["bottom"]] = x + CONTACT_HEAD + FINGER_SPACE
            x += e["width"] + FINGER_SPACE
        for net, y in list(lower_y.items())[:-1] + list(upper_y.items())[:-1]:
            self.track(net, y, x_end if self.full_tracks else reach[net])

        def jog(x, y_from, y_to, width=0.3):
            self.box("Metal1", x - width / 2, y_from, x + width / 2, y_to - 0.2 if y_to < y_from else y_to + 0.2)
            # a jog to a tie strip joins the strip's own Metal1
            if y_to not in ties:
                self.via("Via1", x, y_to)

        x = x0
        for e in elements:
            w = e["width"]
            if e["kind"] == "rhigh":
                self.serpentine(e, x, zone_y, jog, lower_y[e["bottom"]], upper_y[e["top"]])
            elif e["kind"] == "cmim":
                self.mim(e, x, zone_y, jog, lower_y[e["bottom"]], upper_y[e["top"]])
            elif e.get("lying"):
                self.lying_mos(e, x, zone_y, jog, lower_y[e["gate"]], lower_y[e["bottom"]], upper_y[e["top"]], ties)
            else:
                self.mos(e, x, zone_y, jog, lower_y[e["gate"]], lower_y[e["bottom"]], upper_y[e["top"]], ties)
            x += w + FINGER_SPACE
        return y0

    def mos(self, e, x, zone_y, jog, gate_y, bottom_y, top_y, ties):
        w = e["width"]
        centre = x + w / 2
        span = e["height"]
        cell = self.pcell(e["kind"], w=f"{e['w']}u", l=f"{e['l']}u", ng=1)
        # channel length vertical
        self.place(cell, x, zone_y, db.DTrans.M45)
        # gate contacts on a poly strip beside the channel
        strip_left = x + w if e["w"] >= CONTACT_HEAD else x + CONTACT_HEAD + 0.07
        self.box("GatPoly", strip_left, zone_y + 0.34, x + w + 0.62, zone_y + span - 0.34)
        if e["l"] >= 0.3:
            contacts = max(1, int((span - 0.68 - 0.3) / 1.0))
            step = (span - 0.68) / contacts
            for k in range(contacts):
                self.via("Cont", x + w + 0.38, zone_y + 0.34 + step * (k + 0.5), 0.16)
            metal_top = zone_y + span - 0.34
        else:
            # A short gate takes its contact on a pad clear of the source and drain heads.
            middle = zone_y + span / 2
            self.box("GatPoly", x + w + 0.2, middle - 0.15, x + w + 0.62, middle + 0.15)
            self.via("Cont", x + w + 0.41, middle, 0.16)
            metal_top = middle + 0.13
        self.box("Metal1", x + w + 0.23, gate_y - 0.2, x + w + 0.53, metal_top)
        if gate_y not in ties:
            self.via("Via1", x + w + 0.38, gate_y)
        jog(centre, zone_y + 0.23, bottom_y)
        jog(centre, zone_y + span - 0.23, top_y)

    def mim(self, e, x, zone_y, jog, bottom_y, top_y):
        size = e["size"]
        self.place(self.pcell("cmim", w=f"{size}u", l=f"{size}u"), x + 1.6, zone_y + 0.6)
        # bottom plate down at its lower left corner
        self.box("Metal5", x, zone_y, x + 1.2, zone_y + 1.0)
        self.stack(x + 0.5, zone_y + 0.5)
        jog(x + 0.5, zone_y + 0.65, bottom_y)
        # top plate out to the right, down through TopVia1 to a Metal5 island
        middle = zone_y + 0.6 + size / 2
        self.box("TopMetal1", x + size + 1.0, middle - 0.9, x + size + 4.6, middle + 0.9)
        self.via("TopVia1", x + size + 3.6, middle, 0.42)
        self.box("Metal5", x + size + 3.0, middle - 0.6, x + size + 4.2, middle + 0.6)
        self.stack(x + size + 3.6, middle)
        jog(x + size + 3.6, middle - 0.15, top_y)

    def lying_mos(self, e, x, zone_y, jog, gate_y, bottom_y, top_y, ties):
        cell = self.pcell(e["kind"], w=f"{e['w']}u", l=f"{e['l']}u", ng=1)
        self.place(cell, x, zone_y)
        head = max(e["w"], CONTACT_HEAD)
        # gate contact on a pad above the middle of the channel, its Metal1 down across it
        middle = x + e["width"] / 2
        gate_top = head / 2 + e["w"] / 2 + 0.18
        self.box("GatPoly", middle - 0.3, zone_y + gate_top - 0.05, middle + 0.3, zone_y + gate_top + 0.45)
        self.via("Cont", middle, zone_y + gate_top + 0.25, 0.16)
        self.box("Metal1", middle - 0.15, gate_y - 0.2, middle + 0.15, zone_y + gate_top + 0.38)
        if gate_y not in ties:
            self.via("Via1", middle, gate_y)
        jog(x + head / 2, zone_y + head / 2, bottom_y)
        jog(x + e["width"] - head / 2, zone_y + head / 2, top_y)

    def serpentine(self, e, x, zone_y, jog, bottom_y, top_y):
        segment = self.pcell("rhigh", w="0.5u", l=f"{e['l']}u")
        pitch = 0.9 + FINGER_SPACE
        low, high = zone_y + 0.33, zone_y + e["l"] + 0.99
        for k in range(e["segments"]):
            self.place(segment, x + 0.2 + pitch * k, zone_y + 0.61)
            if k:
                # end to end, at the top after an odd segment and at the bottom after an even one
                y = high if k % 2 else low
                self.box("Metal1", x + 0.22 + pitch * (k - 1), y - 0.13, x + 0.68 + pitch * k, y + 0.13)
        centre = x + 0.45
        jog(centre, zone_y + 0.46, bottom_y)
        jog(centre + pitch * (e["segments"] - 1), zone_y + e["l"] + 0.76, top_y)

    def finish(self, labels, equal=()):
        """Buses, the port labels on their first straps, and the GDS; returns its path."""
        for group in equal:
            ends = sum((self.bus_span[net] for net in group), ())
            for net in group:
                self.bus_span[net] = (min(ends), max(ends))
        for net, (low, high) in self.bus_span.items():
            x = self.bus_x[net]
            self.box("Metal3", x - BUS_WIDTH / 2, low - 0.4, x + BUS_WIDTH / 2, high + 0.4)

        for net in labels:
            x, y = self.first_track[net]
            self.top.shapes(self.layer["label"]).insert(db.DText(net, db.DTrans(db.DVector(x, y))))

        return self.write()
