from collections import Counter

from rows import BUILD, LAYERS, Drawing, db, grid

BLOCKS = ("tsense_bias", "tsense_core")
METAL3_LABEL = (30, 25)

# The bias block is mirrored so that its buses face the core's across a narrow channel.
CHANNEL = 4.0
RING_MARGIN = 3.0
RING_WIDTH = 0.78
STRAP_WIDTH = 0.4
POWER_WIDTH = 2.0


def read_blocks(layout, folder=BUILD):
    """Read both blocks into one layout, renaming the kit's cells of the second on a name clash."""
    options = db.LoadLayoutOptions()
    options.cell_conflict_resolution = db.LoadLayoutOptions.CellConflictResolution.RenameCell
    for name in BLOCKS:
        layout.read(str(folder / f"{name}.gds"), options)
    return {name: layout.cell(name) for name in BLOCKS}


def leaf_signatures(cell):
    """Kit cells under cell, counted by name without its variant number and by drawn size."""
    counts = Counter()
    for instance in cell.each_inst():
        child = instance.cell
        if child.child_cells() == 0:
            box = child.dbbox()
            base = child.name.split("$")[0]
            counts[(base, round(box.width(), 3), round(box.height(), 3))] += instance.size()
        else:
            for key, value in leaf_signatures(child).items():
                counts[key] += value * instance.size()
    return counts


def block_signatures(name, folder=BUILD):
    alone = db.Layout()
    alone.read(str(folder / f"{name}.gds"))
    return leaf_signatures(alone.cell(name))


def check_blocks(blocks, folder=BUILD):
    """Fail where a block's cell in the macro holds other kit cells than the block's own GDS."""
    for name, cell in blocks.items():
        if leaf_signatures(cell) != block_signatures(name, folder):
            raise SystemExit(f"the macro's {name} holds other kit cells than {folder / name}.gds")


class Columns:
    """A placed block's Metal3 bus columns, found from its port labels."""

    def __init__(self, cell, placement):
        self.placement = placement
        layout = cell.layout()
        self.bars = [shape.dbox for shape in cell.shapes(layout.layer(*LAYERS["Metal3"])).each()
                     if shape.dbox.width() < 1.0]
        self.vias = [shape.dbox.center() for shape in cell.shapes(layout.layer(*LAYERS["Via2"])).each()]
        # each strap's label sits 0.6 um right of its bus, see Block.track
        self.labels = {shape.dtext.string: db.DPoint(shape.dtext.x - 0.6, shape.dtext.y)
                       for shape in cell.shapes(layout.layer(*LAYERS["label"])).each()}

    def bar(self, net):
        point = self.labels[net]
        for box in self.bars:
            if box.contains(point):
                return box
        raise SystemExit(f"no Metal3 bus under the label {net}")

    def x(self, net):
        return (self.placement * self.labels[net]).x

    def y(self, net):
        return (self.placement * self.labels[net]).y

    def span(self, net):
        box = self.bar(net).transformed(self.placement)
        return box.bottom, box.top

    def tracks(self, net):
        """Heights of the Via2 that join the net's straps to its bus, highest first."""
        bar = self.bar(net)
        return sorted(((self.placement * point).y for point in self.vias if bar.contains(point)), reverse=True)


class Macro(Drawing):
    def __init__(self):
        layout = db.Layout()
        self.blocks = read_blocks(layout)
        super().__init__("tsense", layout)
        self.layer["label3"] = self.layout.layer(*METAL3_LABEL)

    def place_block(self, name, transform):
        self.top.insert(db.DCellInstArray(self.blocks[name].cell_index(), transform))
        return Columns(self.blocks[name], transform)

    def column(self, x, y1, y2):
        self.box("Metal3", x - 0.4, y1, x + 0.4, y2)

    def strap(self, y, x1, x2, ends, width=STRAP_WIDTH):
        """Metal4 strap from x1 to x2, with a Via3 onto each bus column in ends."""
        self.box("Metal4", x1, y - width / 2, x2, y + width / 2)
        for x in ends:
            self.via("Via3", x, y)
            if width > STRAP_WIDTH:
                self.via("Via3", x, y - width / 4)
                self.via("Via3", x, y + width / 4)

    def down_to_metal1(self, x, y):
        """Via2 and Via1 from a Metal3 column to the Metal1 below, with a Metal2 pad."""
        self.via("Via2", x, y)
        self.box("Metal2", x - 0.4, y - 0.4, x + 0.4, y + 0.4)
        self.via("Via1", x, y)

    def tie(self, x, y, width, height):
        self.place(self.pcell("ptap1", w=f"{width:.2f}u", l=f"{height:.2f}u"), x, y)

    def pin(self, net, x, bottom, top):
        self.column(x, bottom, top)
        label = db.DText(net, db.DTrans(db.DVector(grid(x), grid(bottom + 0.5))))
        self.top.shapes(self.layer["label3"]).insert(label)


def draw():
    macro = Macro()
    bias_box = macro.blocks["tsense_bias"].dbbox()
    core_box = macro.blocks["tsense_core"].dbbox()
    # the blocks' lower edges level, so the pins are short
    bias_placement = db.DTrans(db.DTrans.M90, db.DVector(0, grid(core_box.bottom - bias_box.bottom)))
    bias = macro.place_block("tsense_bias", bias_placement)
    core_x = bias_box.left * -1 + CHANNEL - core_box.left
    core = macro.place_block("tsense_core", db.DTrans(db.DVector(grid(core_x), 0)))

    # ring outline around both blocks
    inner = bias_box.transformed(bias_placement) + core_box.moved(core_x, 0)
    ring = inner.enlarged(RING_MARGIN, RING_MARGIN)
    edge = ring.bottom - RING_WIDTH

    # pair currents, side by side at equal length with a stub past each via
    ibe = {net: (bias.x(net), core.x(net), bias.y(net)) for net in ("ibe1", "ibe8")}
    left = min(ends[0] for ends in ibe.values()) - 0.4
    right = max(ends[1] for ends in ibe.values()) + 0.4
    for net, (x_bias, x_core, y) in ibe.items():
        macro.strap(y, left, right, (x_bias, x_core))

    # tail current, the bias block's column run down to the core's tail row
    y = core.y("itail")
    top = bias.span("itail")[1]
    macro.column(bias.x("itail"), y - 0.4, top)
    macro.strap(y, bias.x("itail") - 0.4, core.x("itail") + 0.4, (bias.x("itail"), core.x("itail")))

    # load_gate onto the loads' drain track alone, so their 10 uA splits at one point
    y = core.tracks("load_gate")[0]
    low, high = bias.span("load_gate")
    if not low <= y <= high:
        raise SystemExit(f"the core's load row at {y:.2f} um lies outside the bias block's load_gate bus")
    macro.strap(y, bias.x("load_gate") - 0.4, core.x("load_gate") + 0.4, (bias.x("load_gate"), core.x("load_gate")))

    # supplies, each where both blocks' buses run
    for net in ("vdd", "vss"):
        low = max(bias.span(net)[0], core.span(net)[0]) + POWER_WIDTH
        high = min(bias.span(net)[1], core.span(net)[1]) - POWER_WIDTH
        if low > high:
            raise SystemExit(f"the two {net} buses share no height for their strap")
        macro.strap((low + high) / 2 if net == "vdd" else low, bias.x(net) - 0.4, core.x(net) + 0.4,
                    (bias.x(net), core.x(net)), POWER_WIDTH)

    # substrate tie ring on vss
    macro.tie(ring.left - RING_WIDTH, edge, ring.width() + 2 * RING_WIDTH, RING_WIDTH)
    macro.tie(ring.left - RING_WIDTH, ring.top, ring.width() + 2 * RING_WIDTH, RING_WIDTH)
    macro.tie(ring.left - RING_WIDTH, ring.bottom, RING_WIDTH, ring.height())
    macro.tie(ring.right, ring.bottom, RING_WIDTH, ring.height())
    # The tie cells' Metal1 stops short of their ends, which left a notch at each corner.
    for x in (ring.left - RING_WIDTH, ring.right):
        for y in (ring.bottom, ring.top):
            macro.box("Metal1", x + 0.14, y - 0.3, x + RING_WIDTH - 0.14, y + 0.3)

    # outputs at equal length, both from the higher top down to the edge
    outputs_top = max(core.span(net)[1] for net in ("outp", "outn"))
    for net in ("outp", "outn"):
        macro.pin(net, core.x(net), edge, outputs_top)

    # vss between the outputs and the static inputs, over the whole run of the trim buses,
    # on the column that the core's itail bus leaves free below its tail row
    shield_x = core.x("itail")
    shield_top = max(core.span(net)[1] for net in ("trim3", "trim2", "trim1", "trim0")) + 1.0
    if shield_top > core.span("itail")[0] - 1.0:
        raise SystemExit("the vss shield would reach the core's itail bus")
    y = inner.bottom - RING_MARGIN / 2
    macro.column(core.x("vss"), y, core.span("vss")[0] + 0.4)
    macro.strap(y, shield_x - 0.4, core.x("vss") + 0.4, (shield_x, core.x("vss")))
    macro.pin("vss", shield_x, edge, shield_top)

    # The ring joins vss on the core's column, since a via on the pin would end the pin's
    # shape in the LEF short of the edge.
    macro.column(core.x("vss"), edge + RING_WIDTH / 2 - 0.4, y)
    macro.down_to_metal1(core.x("vss"), edge + RING_WIDTH / 2)

    # static inputs and the supply
    for net in ("trim3", "trim2", "trim1", "trim0"):
        macro.pin(net, core.x(net), edge, core.span(net)[0] + 0.4)
    macro.pin("en", bias.x("en"), edge, bias.span("en")[0] + 0.4)
    macro.pin("vdd", bias.x("vdd"), edge, bias.span("vdd")[0] + 0.4)

    check_blocks(macro.blocks)
    macro.write()


if __name__ == "__main__":
    draw()
