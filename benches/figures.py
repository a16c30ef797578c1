import math
import os
import re
import sys
from pathlib import Path

import numpy as np

CONSTANTS = Path(__file__).resolve().parent / "constants.inc"
CONSTANT_NAMES = ("slope", "gain_typical", "tail_nominal")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)
PARAM = re.compile(r"(\w+)\s*=\s*(\S+)")

SENSE_SPAN = (0.0, 70.0)
SUPPLY_SPAN = (1.08, 1.32)
SPAN_TOLERANCE = 1e-6
SEQUENCES = (1, 2, 3, 4)
SUPPLY_WINDOW = 1e-3
SETTLE_BAND_C = 0.1
RECORD_AFTER_START = 40e-6
TIME_TOLERANCE = 1e-12
IDD_WINDOW = 5e-6
# From 0 to 70 C and 1.08 to 1.32 V the macro draws 6.5 to 17.4 uA with its reference in
# the zero-current state, over the three corners and four crossings, and 28.4 to 45.5 uA
# running, over the three corners and all sixteen crossings. Fail under 22 uA, near the
# geometric mean of the two nearest levels, which leaves each about a quarter of margin.
RUNNING_LEAST_CURRENT = 22e-6
# The supply current does not tell a dead itail from a running macro, so the pair's tail is
# read from the diode loads' gate-source drop, load_gate less the mean of the outputs, on
# nets that extraction keeps. From 0 to 70 C and 1.08 to 1.32 V the drop reads 374 to 453 mV
# running, over the three corners at trim codes 0000, 1000 and 1111 and the sixteen
# crossings at code 1000, and 141 to 216 mV with itail held at zero, over the three corners
# at the three codes, and 14 to 161 mV with the references in their zero-current state.
# Fail under 290 mV, near the geometric mean of 374 and 216 mV, which leaves 84 mV under the
# lowest running level and 74 mV over the highest dead one.
LOAD_LEAST_DROP = 0.29
# From 1.2 V up the limiter regulates at every corner and temperature (the supply runs show
# it from 1.08 to 1.17 V), and its pass device drops 55 to 189 mV before the load step at
# typical and fast_hot, against 2.0 to 2.4 mV with the loop opened by the mirror output's
# gate on vdd. Fail under 10 mV there, a factor of 4 to 5 from each.
LOOP_LEAST_SUPPLY = 1.2
LOOP_LEAST_HEADROOM = 10e-3
# The limiter regulates where load_gate moves by less than half of a supply step, and its
# slope there is fitted over at least three points.
REGULATION_LEAST_SHARE = 0.5
REGULATION_LEAST_POINTS = 3
# the start-up record after the en edge, and the hold in its band that must end it
STARTUP_RECORD = 60e-6
STARTUP_HOLD = 20e-6
# the shutdown current is averaged over 5 us that end 1 us before the first en edge
SHUTDOWN_WINDOW = 5e-6
SHUTDOWN_GAP = 1e-6
# a load step drawn from load_gate at 5 us lowers it, and its release at 25 us raises it
STEP_EDGES = ((5e-6, -1.0), (25e-6, 1.0))
STEP_FINAL_SHARE = 0.1
STEP_LEAST_EXCURSION = 1e-5
KELVIN = 273.15
# A pole under 100 Hz would make the 1 Hz reading partly capacitive, so it is refused.
IMPEDANCE_FREQUENCY = 1.0
POLE_LEAST_RATIO = 100.0
# The settled level is the mean over the 0.5 us that end 20 ns before the sampling switches
# open, since the opening edge kicks the outputs within 1 ns of it. After the switches close
# the record runs at least 5 us, and the output must hold its band for the last 2 us.
TRACK_WINDOW = 0.5e-6
TRACK_GAP = 20e-9
TRACK_RECORD = 5e-6
TRACK_HOLD = 2e-6


class FigureError(Exception):
    pass


def spice_number(text):
    match = SPICE_NUMBER.fullmatch(text.strip())
    if not match:
        raise FigureError(f"cannot read {text!r} as a SPICE number")
    mantissa, suffix = match.groups()
    return float(mantissa) * SUFFIXES.get((suffix or "").lower(), 1.0)


def read_constants(path=CONSTANTS, names=CONSTANT_NAMES):
    path = Path(path)
    if not path.is_file():
        raise FigureError(f"constants file {path} is missing")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split(None, 1)
        if len(words) < 2 or words[0].lower() != ".param":
            continue
        # drop inline comments, which ngspice starts with ';' or ' $'
        body = re.split(r";|\s\$", words[1])[0]
        for name, value in PARAM.findall(body):
            name = name.lower()
            if name not in names:
                continue
            if name in found:
                raise FigureError(f"{path.name} sets {name} twice")
            try:
                found[name] = spice_number(value)
            except FigureError as error:
                raise FigureError(f"{path.name}: {name}: {error}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"{path.name} does not set {', '.join(missing)}")
    return found


class Table:
    def __init__(self, path):
        path = Path(path)
        self.name = path.name
        if not path.is_file():
            raise FigureError(f"data file {path} is missing")
        lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
        if len(lines) < 2:
            raise FigureError(f"{self.name} has no data rows")
        self.names = lines[0]
        if len(set(self.names)) != len(self.names):
            raise FigureError(f"{self.name} repeats a column name, as a complex vector does: {' '.join(self.names)}")
        rows = []
        for number, cells in enumerate(lines[1:], start=2):
            if len(cells) != len(self.names):
                raise FigureError(f"{self.name} line {number} has {len(cells)} cells for {len(self.names)} columns")
            try:
                rows.append([float(cell) for cell in cells])
            except ValueError:
                raise FigureError(f"{self.name} line {number} holds a cell that is not a number") from None
        self.rows = np.array(rows)
        if not np.all(np.isfinite(self.rows)):
            raise FigureError(f"{self.name} holds a NaN or infinite value")

    def __len__(self):
        return len(self.rows)

    @property
    def scale(self):
        return self.rows[:, 0]

    def __getitem__(self, name):
        if name not in self.names:
            raise FigureError(f"{self.name} has no column {name}")
        return self.rows[:, self.names.index(name)]


def check_running(supply_current):
    """Fail where the supply current shows the references in their zero-current state."""
    lowest = float(np.min(supply_current))
    if lowest < RUNNING_LEAST_CURRENT:
        raise FigureError(
            f"the supply current of {lowest * 1e6:.4g} uA is under {RUNNING_LEAST_CURRENT * 1e6:.4g} uA, "
            f"so the references have not started"
        )


def check_load_drop(load_drop):
    """Fail where the diode loads' gate-source drop shows no current in the pair's tail."""
    lowest = float(np.min(load_drop))
    if lowest < LOAD_LEAST_DROP:
        raise FigureError(
            f"the diode loads' gate-source drop of {lowest * 1e3:.4g} mV is under {LOAD_LEAST_DROP * 1e3:.4g} mV, "
            f"so the pair's tail carries no current"
        )


def check_started(table):
    """Both guards on a deck's table: its supply current and its diode loads' drop."""
    check_running(table["supply_current"])
    check_load_drop(table["load_drop"])


def check_tail(tail, tail_nominal):
    lowest = float(np.min(tail))
    if lowest < tail_nominal / 2:
        raise FigureError(
            f"itail current {lowest * 1e6:.4g} uA is below half its nominal value of "
            f"{tail_nominal * 1e6:.4g} uA, so the reference has not started"
        )


def check_span(values, span, what):
    low, high = span
    if values.min() > low + SPAN_TOLERANCE or values.max() < high - SPAN_TOLERANCE:
        raise FigureError(f"the {what} sweep covers {values.min():.6g} to {values.max():.6g}, not {low:g} to {high:g}")


def nonlinearity_c(temperature, vout, slope):
    if len(np.unique(temperature)) < 3:
        raise FigureError("the nonlinearity needs at least 3 distinct temperatures")
    check_span(temperature, SENSE_SPAN, "temperature")
    line = np.polyval(np.polyfit(temperature, vout, 1), temperature)
    return float(np.max(np.abs(vout - line))) / slope


def gain_error_pct(frequency, gain, gain_typical):
    lowest = gain[np.argmin(frequency)]
    return 100 * (lowest / gain_typical - 1)


def shift_c(supply, vout, slope):
    check_span(supply, SUPPLY_SPAN, "supply")
    return float(np.max(vout) - np.min(vout)) / slope


def output_c(vout, slope):
    return vout / slope


def noise_c(onoise, slope):
    if onoise < 0:
        raise FigureError(f"output noise {onoise:.4g} V rms is negative")
    return onoise / slope


def last_exit(time, deviation, limit):
    """Time at which deviation last falls back to limit, or None if it never exceeds it."""
    above = np.flatnonzero(deviation > limit)
    if above.size == 0:
        return None
    i = above[-1]
    if i == len(time) - 1:
        return float(time[-1])
    fraction = (deviation[i] - limit) / (deviation[i] - deviation[i + 1])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def rising_crossing(time, signal, level, which):
    """Time of the first (which = 0) or last (which = -1) rising crossing of level, or None."""
    rising = np.flatnonzero((signal[:-1] < level) & (signal[1:] >= level))
    if rising.size == 0:
        return None
    i = rising[which]
    fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def supply_settled(time, supply):
    """Time from which the supply stays within SUPPLY_WINDOW of its final value."""
    leaving = last_exit(time, np.abs(supply - supply[-1]), SUPPLY_WINDOW)
    return float(time[0]) if leaving is None else leaving


def sequence_start(time, supply, enable):
    final = supply[-1]
    settled = supply_settled(time, supply)
    enabled = rising_crossing(time, enable, final / 2, -1)
    if enabled is None:
        return settled
    return max(settled, enabled)


def settle_time(time, out, start, band):
    settled = last_exit(time, np.abs(out - out[-1]), band)
    if settled is None or settled <= start:
        return 0.0
    return settled - start


def temperature_error_c(out, slope, temperature):
    return out[-1] / slope - (temperature + KELVIN)


def time_mean(time, signal, begin, end):
    inside = (time > begin) & (time < end)
    window = np.concatenate(([begin], time[inside], [end]))
    values = np.interp(window, time, signal)
    return float(np.sum(np.diff(window) * (values[1:] + values[:-1]) / 2) / (end - begin))


def mean_supply_current(time, idd, begin, end):
    """Mean of -idd from begin to end, since ngspice gives the current into the supply as negative."""
    return time_mean(time, -idd, begin, end)


def idd_ua(time, idd):
    return mean_supply_current(time, idd, time[-1] - IDD_WINDOW, time[-1]) * 1e6


def shutdown_na(time, idd, supply, enable):
    """Supply current with the supply up and en still low, before the first en edge."""
    final = supply[-1]
    enabled = rising_crossing(time, enable, final / 2, 0)
    if enabled is None:
        raise FigureError("en never rises, so the record has no shutdown window")
    end = enabled - SHUTDOWN_GAP
    begin = end - SHUTDOWN_WINDOW
    if begin < supply_settled(time, supply):
        raise FigureError(f"the supply has not settled by {begin * 1e6:.4g} us, where the shutdown window starts")
    return abs(mean_supply_current(time, idd, begin, end)) * 1e9


def overshoot_pct(time, signal, edges):
    """Largest swing past the settled value after each step edge, in % of the first swing.

    Each edge is a time and the sign of the first swing that the step causes. The first
    swing runs from the level before the edge to the extreme in that direction.
    """
    worst = []
    ends = [edge for edge, _ in edges[1:]] + [np.inf]
    for (begin, direction), end in zip(edges, ends):
        before = time < begin
        inside = (time >= begin) & (time < end)
        if not np.any(before) or np.count_nonzero(inside) < 20:
            raise FigureError(f"the step at {begin * 1e6:.4g} us has no level before it or fewer than 20 points after it")
        level = float(signal[before][-1])
        t, v = time[inside], signal[inside]
        final = float(np.mean(v[t >= t[-1] - STEP_FINAL_SHARE * (t[-1] - begin)]))
        first = int(np.argmax(direction * v))
        swing = float(direction * (v[first] - level))
        if swing < STEP_LEAST_EXCURSION:
            raise FigureError(
                f"the step at {begin * 1e6:.4g} us moves the node by only {swing * 1e3:.3g} mV the expected way"
            )
        rebound = float(np.max(direction * (final - v[first:])))
        worst.append(max(rebound, 0.0) / swing * 100)
    return max(worst)


def sense(table, constants, temperature):
    return {"nonlinearity_c": nonlinearity_c(table.scale, table["vout"], constants["slope"])}


def gain(table, constants, temperature):
    return {"gain_error_pct": gain_error_pct(table.scale, table["gain"], constants["gain_typical"])}


def regulation(supply, vout, load_gate):
    """The supply from which the limiter regulates, the output's slope above it in mV/V, and a note where it does not.

    The limiter regulates from the lowest point of the sweep above which every step moves
    load_gate by less than REGULATION_LEAST_SHARE of the supply's step. The slope is a line
    fitted to the output from there to the top of the sweep.
    """
    order = np.argsort(supply)
    supply, vout, load_gate = supply[order], vout[order], load_gate[order]
    following = np.diff(load_gate) / np.diff(supply) >= REGULATION_LEAST_SHARE
    first = int(np.flatnonzero(following)[-1]) + 1 if np.any(following) else 0
    if len(supply) - first < REGULATION_LEAST_POINTS:
        return float(supply[-1]), None, f"the limiter does not regulate below {supply[-1]:.4g} V"
    return float(supply[first]), float(np.polyfit(supply[first:], vout[first:], 1)[0]) * 1e3, None


def supply(table, constants, temperature):
    results = {"shift_c": shift_c(table.scale, table["vout"], constants["slope"])}
    start, slope, note = regulation(table.scale, table["vout"], table["load_gate"])
    results["regulation_v"] = start
    if slope is None:
        return results, [note]
    results["regulated_slope_mv_v"] = slope
    return results, []


def single_row(table):
    if len(table) != 1:
        raise FigureError(f"{table.name} has {len(table)} rows, not one")


def mismatch(table, constants, temperature):
    single_row(table)
    return {"output_c": output_c(table["vout"][0], constants["slope"])}


def noise(table, constants, temperature):
    single_row(table)
    return {"noise_c": noise_c(table["onoise"][0], constants["slope"])}


def rising_frequency(table):
    frequency = table.scale
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise FigureError(f"{table.name} has frequencies that are not positive and rising")
    return frequency


def impedance_at_start(frequency, impedance, at):
    if abs(frequency[0] - at) > SPAN_TOLERANCE * at:
        raise FigureError(f"the sweep starts at {frequency[0]:.6g} Hz, not {at:g} Hz")
    if impedance[0] <= 0:
        raise FigureError(f"the impedance at {at:g} Hz is {impedance[0]:.4g} ohm, not positive")
    return float(impedance[0])


def pole_frequency(frequency, impedance):
    """Frequency at which the impedance first falls 3 dB below its value at the first frequency."""
    level = impedance[0] / math.sqrt(2)
    below = np.flatnonzero(impedance < level)
    if below.size == 0:
        raise FigureError(
            f"the impedance stays within 3 dB of its {frequency[0]:.6g} Hz value up to {frequency[-1]:.6g} Hz"
        )
    # interpolate on log frequency and log magnitude between the points that straddle the level
    i = below[0]
    x, y = np.log(frequency[i - 1 : i + 1]), np.log(impedance[i - 1 : i + 1])
    fraction = (math.log(level) - y[0]) / (y[1] - y[0])
    return float(math.exp(x[0] + fraction * (x[1] - x[0])))


def output_impedance(frequency, impedance, at):
    resistance = impedance_at_start(frequency, impedance, at)
    pole = pole_frequency(frequency, impedance)
    if pole < POLE_LEAST_RATIO * at:
        raise FigureError(f"the pole at {pole:.4g} Hz is too close to {at:g} Hz for the reading there to be resistive")
    return resistance, pole


def forward_time(table):
    time = table.scale
    if np.any(np.diff(time) < 0):
        raise FigureError(f"{table.name} has time going backwards")
    return time


def pass_headroom(time, supply, load_gate, drive, first_edge):
    """The pass device's drop before the first step, and the lowest level of its gate over the record, both in mV.

    Where the loop regulates, the drop is the supply less the limiter's set point, and the
    gate sits a threshold below the supply. In dropout the drop falls to a few mV and the
    gate sinks toward vss.
    """
    before = time < first_edge
    if not np.any(before):
        raise FigureError(f"the record has no point before the step at {first_edge * 1e6:.4g} us")
    drop = float(supply[before][-1] - load_gate[before][-1])
    return drop * 1e3, float(np.min(drive)) * 1e3


def limiter(table, constants, temperature):
    time = forward_time(table)
    load_gate = table["load_gate"]
    supply = table["supply"]
    headroom, drive = pass_headroom(time, supply, load_gate, table["drive"], STEP_EDGES[0][0])
    if supply[0] >= LOOP_LEAST_SUPPLY - SPAN_TOLERANCE and headroom < LOOP_LEAST_HEADROOM * 1e3:
        raise FigureError(
            f"the pass device drops {headroom:.3g} mV at {supply[0]:.4g} V, under {LOOP_LEAST_HEADROOM * 1e3:g} mV, "
            f"so the limiter's loop is open where it must regulate"
        )
    return {"overshoot_pct": overshoot_pct(time, load_gate, STEP_EDGES), "headroom_mv": headroom, "drive_mv": drive}


def impedance(table, constants, temperature):
    resistance, pole = output_impedance(rising_frequency(table), table["impedance"], IMPEDANCE_FREQUENCY)
    return {"impedance_kohm": resistance / 1e3, "pole_khz": pole / 1e3}


def enable(table, constants, temperature):
    if temperature is None:
        raise FigureError("SIGNOFF_TEMP is not set")
    time = forward_time(table)
    slope = constants["slope"]
    errors, settles = [], []
    for k in SEQUENCES:
        out = table[f"out{k}"]
        start = sequence_start(time, table[f"supply{k}"], table[f"en{k}"])
        if time[-1] - start < RECORD_AFTER_START - TIME_TOLERANCE:
            raise FigureError(
                f"sequence {k} has {(time[-1] - start) * 1e6:.4g} us of record after its start, "
                f"not the {RECORD_AFTER_START * 1e6:g} us needed"
            )
        errors.append(abs(temperature_error_c(out, slope, temperature)))
        settles.append(settle_time(time, out, start, SETTLE_BAND_C * slope))
    return {
        "error_c": max(errors),
        "settle_us": max(settles) * 1e6,
        "idd_ua": idd_ua(time, table["idd"]),
        "shutdown_na": shutdown_na(time, table["idd"], table["supply1"], table["en1"]),
    }


def only_rising_edge(time, enable, level):
    rising = np.flatnonzero((enable[:-1] < level) & (enable[1:] >= level))
    if rising.size != 1:
        raise FigureError(f"en rises {rising.size} times in the record, not once")
    return rising_crossing(time, enable, level, 0)


def startup_settle(time, supply, enable, out, idd, band):
    """Settling time from the single en edge, the mean supply current over the last 5 us, and why it did not settle.

    A macro that draws less than RUNNING_LEAST_CURRENT at the end of the record, or whose
    output has not held its band for STARTUP_HOLD by then, has not settled within the record,
    so its settling time is given as the whole record after the edge. The row then fails
    with a value, as a planted fault needs, where an error would not count as its catch.
    """
    edge = only_rising_edge(time, enable, supply[-1] / 2)
    if supply_settled(time, supply) > edge:
        raise FigureError(f"the supply has not settled by the en edge at {edge * 1e6:.4g} us")
    if time[-1] - edge < STARTUP_RECORD - TIME_TOLERANCE:
        raise FigureError(
            f"the record runs {(time[-1] - edge) * 1e6:.4g} us after the en edge, not the {STARTUP_RECORD * 1e6:g} us needed"
        )
    current = mean_supply_current(time, idd, time[-1] - IDD_WINDOW, time[-1])
    settled = last_exit(time, np.abs(out - out[-1]), band)
    settled = edge if settled is None or settled < edge else settled
    if current < RUNNING_LEAST_CURRENT:
        reason = (f"the supply current over the last {IDD_WINDOW * 1e6:g} us is {current * 1e6:.4g} uA, "
                  f"under {RUNNING_LEAST_CURRENT * 1e6:.4g} uA, so the macro is not running")
    elif time[-1] - settled < STARTUP_HOLD - TIME_TOLERANCE:
        reason = (f"the output holds its band for the last {(time[-1] - settled) * 1e6:.4g} us of the record, "
                  f"not the {STARTUP_HOLD * 1e6:g} us needed")
    else:
        return settled - edge, current, None
    return time[-1] - edge, current, reason


def startup(table, constants, temperature):
    settle, current, reason = startup_settle(
        forward_time(table), table["supply"], table["en"], table["out"], table["idd"], SETTLE_BAND_C * constants["slope"]
    )
    notes = [] if reason is None else [f"not settled within the record: {reason}"]
    return {"settle_us": settle * 1e6, "idd_ua": current * 1e6}, notes


def switch_edges(time, drive):
    """The sampling switches' opening and closing, where their drive falls and then rises through its mid-level."""
    level = (float(np.max(drive)) + float(np.min(drive))) / 2
    falling = np.flatnonzero((drive[:-1] >= level) & (drive[1:] < level))
    rising = np.flatnonzero((drive[:-1] < level) & (drive[1:] >= level))
    if falling.size != 1 or rising.size != 1:
        raise FigureError(
            f"the sampling switches' drive falls {falling.size} and rises {rising.size} times in the record, not once each"
        )
    if rising[0] < falling[0]:
        raise FigureError("the sampling switches' drive rises before it falls, so the switches close before they open")
    opened, closed = (
        float(time[i] + (level - drive[i]) / (drive[i + 1] - drive[i]) * (time[i + 1] - time[i]))
        for i in (falling[0], rising[0])
    )
    return opened, closed


def settled_window(time, opened):
    """The start and end of the window before the sampling switches open, and its samples."""
    end = opened - TRACK_GAP
    begin = end - TRACK_WINDOW
    if time[0] > begin + TIME_TOLERANCE:
        raise FigureError(
            f"the record starts at {time[0] * 1e6:.4g} us, after the settled window that starts at {begin * 1e6:.4g} us"
        )
    window = (time >= begin) & (time <= end)
    if not np.any(window):
        raise FigureError(f"the record has no point in the settled window from {begin * 1e6:.4g} to {end * 1e6:.4g} us")
    return begin, end, window


def track_time(time, drive, out, band):
    """Time from the sampling switches' closing until out is back within band, and its largest fall after it.

    Both are taken against the mean of out over TRACK_WINDOW before the switches open. The
    output must hold its band for the last TRACK_HOLD of the record, or it has not returned.
    """
    opened, closed = switch_edges(time, drive)
    begin, end, window = settled_window(time, opened)
    if time[-1] - closed < TRACK_RECORD - TIME_TOLERANCE:
        raise FigureError(
            f"the record runs {(time[-1] - closed) * 1e6:.4g} us after the switches close, "
            f"not the {TRACK_RECORD * 1e6:g} us needed"
        )
    settled = time_mean(time, out, begin, end)
    drift = float(np.max(np.abs(out[window] - settled)))
    if drift > band:
        raise FigureError(
            f"outp - outn moves {drift * 1e3:.4g} mV from its mean over the {TRACK_WINDOW * 1e6:g} us before the "
            f"switches open, over the band of {band * 1e3:.4g} mV, so it has not settled"
        )
    after = time >= closed
    t = np.concatenate(([closed], time[after]))
    v = np.concatenate(([np.interp(closed, time, out)], out[after]))
    returned = last_exit(t, np.abs(v - settled), band)
    returned = closed if returned is None else returned
    if time[-1] - returned < TRACK_HOLD - TIME_TOLERANCE:
        raise FigureError(
            f"outp - outn does not return within the record: it holds its band for the last "
            f"{(time[-1] - returned) * 1e6:.4g} us, not the {TRACK_HOLD * 1e6:g} us needed"
        )
    return returned - closed, float(np.max(settled - v))


def sampling(table, constants, temperature):
    time = forward_time(table)
    drive = table["drive"]
    window = settled_window(time, switch_edges(time, drive)[0])[2]
    check_running(table["supply_current"][window])
    check_load_drop(table["load_drop"][window])
    track, dip = track_time(time, drive, table["out"], SETTLE_BAND_C * constants["slope"])
    return {"track_ns": track * 1e9, "dip_c": dip / constants["slope"]}


BENCHES = {
    "sense": ("sense.dat", sense),
    "gain": ("gain.dat", gain),
    "supply": ("supply.dat", supply),
    "mismatch": ("mismatch.dat", mismatch),
    "noise": ("noise.dat", noise),
    "enable": ("enable.dat", enable),
    "limiter": ("limiter.dat", limiter),
    "impedance": ("impedance.dat", impedance),
    "startup": ("startup.dat", startup),
    "sampling": ("sampling.dat", sampling),
}
# benches whose data carry the supply current and the load drop of their operating point
GUARDED_BENCHES = ("sense", "gain", "supply", "mismatch", "noise", "limiter", "impedance")


def figures_and_notes(bench, folder, constants, temperature=None):
    """The bench's figures, and the notes of a bench that explains a figure."""
    if bench not in BENCHES:
        raise FigureError(f"unknown bench {bench!r}, expected one of {', '.join(BENCHES)}")
    file_name, compute = BENCHES[bench]
    table = Table(Path(folder) / file_name)
    if bench in GUARDED_BENCHES:
        check_started(table)
    results, notes = compute(table, constants, temperature), []
    if isinstance(results, tuple):
        results, notes = results
    return {name: float(value) for name, value in results.items()}, notes


def figures(bench, folder, constants, temperature=None):
    return figures_and_notes(bench, folder, constants, temperature)[0]


def read_temperature(text):
    if text is None:
        return None
    try:
        value = float(text)
    except ValueError:
        raise FigureError(f"SIGNOFF_TEMP {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FigureError(f"SIGNOFF_TEMP {text!r} is not a finite number")
    return value


def main(argv, environ):
    try:
        if len(argv) != 2:
            raise FigureError(f"usage: figures.py BENCH, with BENCH one of {', '.join(BENCHES)}")
        folder = environ.get("SIGNOFF_DIR")
        if not folder:
            raise FigureError("SIGNOFF_DIR is not set")
        temperature = read_temperature(environ.get("SIGNOFF_TEMP"))
        results, notes = figures_and_notes(argv[1], folder, read_constants(), temperature)
    except FigureError as error:
        print(f"error: {error}")
        return 1
    # report any other failure as an error line too, since the tool reads only stdout
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}")
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv, os.environ))
