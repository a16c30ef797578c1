from rows import PITCH_X, PITCH_Y, ROW_SPACE, Block, capacitor, finger, lying_finger, resistor

# limiter npn array of 8 x 5 units with a ring of dummies
COLUMNS, ROWS = 10, 7
SENSE_ROW = 3

# The start-up sense nodes take the nearest buses, because their pull-ups charge every
# femtofarad of wire with 30 to 90 nA after en rises.
NETS = ["multiplier_sense", "reference_sense", "disable", "en", "limit_base", "limit_mirror", "limit_drive",
        "load_gate", "limit_resistor_top", "limit_sink", "limit_sink_gate", "ibe1", "ibe8", "multiplier_gate_p",
        "multiplier_gate_n", "multiplier_cascode", "wide_drain", "multiplier_source", "resistor_foot",
        "reference_gate_p", "ptat_drain_p", "cascode_drain_p", "itail_drain_p", "shield_gate_p", "ptat_gate",
        "cascode_gate", "itail", "sparse_drain", "ptat_source", "vss", "vdd"]
LABELS = ["vdd", "vss", "en", "ibe1", "ibe8", "itail", "load_gate"]

block = Block("tsense_bias", NETS, left=-PITCH_X / 2 - 0.35)


def mirrored(half, centre=""):
    return half[::-1] + centre + half


# limiter npn, the sense units in the middle row between the 2 x 2 blocks of diodes
def unit_kind(column, row):
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return "dummy"
    return "collector base" if row == SENSE_ROW else "base"


emitter_y = -5.0
block.npn_array(COLUMNS, ROWS, unit_kind, "limit_mirror", "limit_base", "vss", emitter_y)
y = emitter_y - 2.0


def pmos(w, l, source, drain, gate):
    return finger("pmos", w, l, source, drain, gate)


def nmos(w, l, source, drain, gate):
    return finger("nmos", w, l, source, drain, gate)


def fingers(pattern, devices, dummy):
    return [dummy] + [devices[letter] for letter in pattern] + [dummy]


# the limiter's mirrors and the shield diode, then the multiplier mirror in ABBA
multiplier_mirror = {"A": pmos(12.5, 10, "vdd", "multiplier_cascode", "multiplier_gate_p"),
                     "B": pmos(12.5, 10, "vdd", "multiplier_gate_p", "multiplier_gate_p")}
limiter_mirrors = [pmos(3.125, 10, "vdd", "limit_sink_gate", "multiplier_gate_p"),
                   pmos(2, 4, "vdd", "limit_mirror", "limit_mirror"),
                   pmos(2, 4, "vdd", "limit_drive", "limit_mirror"),
                   pmos(2, 12, "vdd", "shield_gate_p", "shield_gate_p")]
y = block.row(y, limiter_mirrors + fingers("ABBA", multiplier_mirror, pmos(12.5, 10, "vdd", "vdd", "vdd")),
              tie_net="vdd") - ROW_SPACE

# emitter current outputs, common centroid
emitter_outputs = {"A": pmos(12.5, 20, "vdd", "ibe1", "multiplier_gate_p"),
                   "B": pmos(12.5, 20, "vdd", "ibe8", "multiplier_gate_p")}
y = block.row(y, fingers("ABBA" * 3, emitter_outputs, pmos(12.5, 20, "vdd", "vdd", "vdd")), tie_net="vdd") - ROW_SPACE

# reference mirror, every device symmetric about the centre, itail's units spread through it
reference_mirror = {"D": pmos(5, 5, "vdd", "reference_gate_p", "reference_gate_p"),
                    "P": pmos(5, 5, "vdd", "ptat_drain_p", "reference_gate_p"),
                    "C": pmos(5, 5, "vdd", "cascode_drain_p", "reference_gate_p"),
                    "T": pmos(5.16, 5, "vdd", "itail_drain_p", "reference_gate_p")}
y = block.row(y, fingers(mirrored("PCDPCTPCDPCTPCDPC", "T"), reference_mirror, pmos(5, 5, "vdd", "vdd", "vdd")),
              tie_net="vdd") - ROW_SPACE

# the short switches and the pass device, then the output shields in the mirror's order
shields = {"P": pmos(5, 1, "ptat_drain_p", "ptat_gate", "shield_gate_p"),
           "C": pmos(5, 1, "cascode_drain_p", "cascode_gate", "shield_gate_p"),
           "T": pmos(5, 1, "itail_drain_p", "itail", "shield_gate_p")}
switches = [pmos(0.5, 0.13, "vdd", "disable", "en"),
            pmos(0.5, 0.13, "vdd", "multiplier_gate_p", "en"),
            pmos(0.5, 0.13, "vdd", "reference_gate_p", "en"),
            pmos(1, 0.13, "load_gate", "limit_resistor_top", "disable")]
passes = [pmos(5, 0.13, "vdd", "load_gate", "limit_drive")] * 2
y = block.row(y, switches + passes + fingers(mirrored("PCPCTPCPCTPCPC", "T"), shields, pmos(5, 1, "vdd", "vdd", "vdd")),
              tie_net="vdd") - ROW_SPACE

# multiplier pair, the unit's fingers centred among the wide device's
multiplier_pair = {"W": nmos(10, 2, "multiplier_source", "wide_drain", "multiplier_gate_n"),
                   "U": nmos(10, 2, "vss", "multiplier_gate_n", "multiplier_gate_n")}
y = block.row(y, fingers("W" * 8 + "UU" + "W" * 8, multiplier_pair, nmos(10, 2, "vss", "vss", "vss"))) - ROW_SPACE

# the limiter's sink cascode, then the multiplier cascode around the stack
multiplier_cascode = {"C": nmos(10, 2, "wide_drain", "multiplier_gate_p", "multiplier_cascode"),
                      "S": nmos(10, 2, "multiplier_gate_n", "multiplier_cascode", "multiplier_cascode")}
sink_cascode = nmos(2, 2, "limit_sink", "limit_drive", "cascode_gate")
y = block.row(y, [sink_cascode] + fingers("CCCCSSCCCC", multiplier_cascode, nmos(10, 2, "vss", "vss", "vss"))) - ROW_SPACE

# ptat pair in two rows, the dense fingers centred among the sparse device's
ptat_pair = {"S": nmos(7, 12.5, "ptat_source", "sparse_drain", "ptat_gate"),
             "D": nmos(7, 12.5, "vss", "ptat_gate", "ptat_gate")}
ptat_dummy = nmos(7, 12.5, "vss", "vss", "vss")
y = block.row(y, [resistor("multiplier_source", "resistor_foot", l=10.1)]
              + fingers("S" * 12 + "DDD" + "S" * 12, ptat_pair, ptat_dummy)) - ROW_SPACE
y = block.row(y, [nmos(7, 12.5, "vss", "shield_gate_p", "ptat_gate")]
              + fingers("S" * 12 + "DDD" + "S" * 12, ptat_pair, ptat_dummy)) - ROW_SPACE

# The limiter's 526 kOhm is seven straight segments, each 23.71 um, which gives the
# schematic's 166.7 um less the length of the six extra pairs of segment ends.
self_cascode = {"T": nmos(2.86, 25, "ptat_source", "cascode_gate", "cascode_gate"),
                "B": nmos(2.86, 25, "vss", "ptat_source", "cascode_gate")}
shield = [nmos(10, 25, "sparse_drain", "reference_gate_p", "cascode_gate")] * 6
limit_resistor = resistor("limit_base", "limit_resistor_top", l=23.71, segments=7)
y = block.row(y, [limit_resistor] + shield + fingers("TB" * 6, self_cascode, nmos(2.86, 25, "vss", "vss", "vss"))) - ROW_SPACE

# start-up senses and kicks, the limiter's sink pair and its compensation
senses = [nmos(4, 2, "vss", "multiplier_sense", "multiplier_gate_n")] + [nmos(0.6, 25, "vss", "reference_sense", "cascode_gate")] * 6
kicks = [nmos(0.3, 5, "vss", "multiplier_gate_p", "multiplier_sense")] + [nmos(0.3, 20, "ptat_gate", "reference_gate_p", "reference_sense")] * 6
sink = [nmos(2, 10, "vss", "limit_sink_gate", "limit_sink_gate"), nmos(2, 10, "vss", "limit_sink", "limit_sink_gate")]
compensation = capacitor("load_gate", "limit_drive")
y = block.row(y, senses + kicks + sink + [compensation]) - ROW_SPACE

# disable clamps and switches
clamps = [nmos(0.3, 0.13, "vss", "disable", "en"),
          nmos(4, 0.13, "vss", "resistor_foot", "en"),
          nmos(0.3, 0.13, "vss", "multiplier_sense", "disable"),
          nmos(0.3, 0.13, "vss", "reference_sense", "disable"),
          nmos(0.3, 0.13, "vss", "multiplier_gate_n", "disable"),
          nmos(0.3, 0.13, "vss", "cascode_gate", "disable"),
          nmos(0.3, 0.13, "vss", "ptat_gate", "disable"),
          nmos(0.3, 0.13, "vss", "limit_base", "disable"),
          nmos(0.3, 0.13, "vss", "limit_sink_gate", "disable"),
          nmos(0.3, 0.13, "vss", "limit_drive", "disable"),
          nmos(0.3, 0.13, "vss", "limit_drive", "multiplier_sense")]
y = block.row(y, clamps) - ROW_SPACE

# start-up pull-ups, lying along their rows, with the sense node on the left near its bus
y = block.row(y, [lying_finger("pmos", 0.15, 100, "multiplier_sense", "vdd", "disable")], tie_net="vdd") - ROW_SPACE
block.row(y, [lying_finger("pmos", 0.15, 100, "reference_sense", "vdd", "disable")], tie_net="vdd")

block.finish(LABELS)
