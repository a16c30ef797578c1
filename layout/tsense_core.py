from rows import PITCH_X, PITCH_Y, ROW_SPACE, Block, finger, resistor

# npn array of 8 x 8 groups of 3 x 3 units with a ring of dummies
UNITS = 26

NETS = ["vss", "emitter", "ibe1", "ibe8", "tail", "outn", "outp", "load_gate", "itail", "mirror",
        "trim0", "trim1", "trim2", "trim3", "vdd"] + [f"gate_{side}{bit}" for side in ("outn", "outp") for bit in range(4)]
LABELS = ["vdd", "vss", "load_gate", "ibe1", "ibe8", "itail", "trim3", "trim2", "trim1", "trim0",
          "outp", "outn", "tail", "emitter"]

# The core keeps every strap across its whole row, as it was drawn and signed off.
block = Block("tsense_core", NETS, left=-PITCH_X / 2 - 0.35, full_tracks=True)


# npn array, ibe1 over the collectors and ibe8 over the bases
def unit_kind(column, row):
    if column in (0, UNITS - 1) or row in (0, UNITS - 1):
        return "dummy"
    return "collector" if (column - 1) % 3 == 1 and (row - 1) % 3 == 1 else "base"


emitter_y = -5.0
block.npn_array(UNITS, UNITS, unit_kind, "ibe1", "ibe8", "emitter", emitter_y)


def pair_row(pattern):
    side = {"A": ("outn", "ibe1"), "B": ("outp", "ibe8")}
    dummy = finger("nmos", 6, 25, "vss", "vss", "vss")
    return [dummy] + [finger("nmos", 6, 25, "tail", *side[device]) for device in pattern] + [dummy]


y = emitter_y - 2.0
# pair, ABBA along a row, rows mirrored
for pattern in ("ABBA" * 5, "BAAB" * 5, "ABBA" * 5, "BAAB" * 5):
    y = block.row(y, pair_row(pattern)) - ROW_SPACE

# tail fingers around the mirror's, then the replica
tail = [finger("nmos", 4, 25, "vss", "tail", "itail")] * 5
mirror = [finger("nmos", 4, 25, "vss", "mirror", "itail")] * 2
replica = [finger("nmos", 6, 25, "itail", "mirror", "ibe1")] * 16
y = block.row(y, tail + mirror + tail + replica) - ROW_SPACE

# loads and trim fingers, sides alternating
units = [0] + [1] * 2 + [2] * 4 + [3] * 8
loads = [finger("nmos", 7.965, 25, side, "load_gate", "load_gate") for side in ("outn", "outp", "outn", "outp")]
trims = [finger("nmos", 0.5, 25, side, "load_gate", f"gate_{side}{bit}") for bit in units for side in ("outn", "outp")]
y = block.row(y, loads + trims) - ROW_SPACE

# trim drivers and the emitter lift
pull_down = [finger("nmos", 0.5, 0.5, side, f"gate_{side}{bit}", f"trim{bit}") for bit in range(4) for side in ("outn", "outp")]
y = block.row(y, pull_down + [resistor("emitter", "vss")]) - ROW_SPACE
pull_up = [finger("pmos", 0.5, 0.5, "load_gate", f"gate_{side}{bit}", f"trim{bit}") for bit in range(4) for side in ("outn", "outp")]
y = block.row(y, pull_up, tie_net="vdd")

block.finish(LABELS, equal=[("ibe1", "ibe8")])
