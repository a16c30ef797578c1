import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
SCRIPT = ROOT / "benches" / "figures.py"

spec = importlib.util.spec_from_file_location("figures", SCRIPT)
figures = importlib.util.module_from_spec(spec)
spec.loader.exec_module(figures)
FigureError = figures.FigureError

CONSTANTS = figures.read_constants(CASES / "constants.inc")
SLOPE = CONSTANTS["slope"]
BAND = 0.1 * SLOPE


def write_table(path, names, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def table(tmp_path, names, columns, name="data.dat"):
    return figures.Table(write_table(tmp_path / name, names, columns))


def run(bench, folder, temperature="37"):
    environ = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environ["SIGNOFF_DIR"] = str(folder)
    if temperature is not None:
        environ["SIGNOFF_TEMP"] = temperature
    done = subprocess.run(
        [sys.executable, "benches/figures.py", bench], cwd=ROOT, env=environ, capture_output=True, text=True, timeout=30
    )
    return done.returncode, done.stdout.splitlines()


def printed(lines):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in lines)}


# constants

@pytest.mark.parametrize(
    "text, value",
    [("0.360m", 0.36e-3), ("10u", 10e-6), ("1meg", 1e6), ("1MEG", 1e6), ("2K", 2e3), ("5f", 5e-15),
     ("3p", 3e-12), ("4n", 4e-9), ("1.5", 1.5), ("1e-3", 1e-3), ("-2.5e2m", -0.25), (".5u", 0.5e-6)],
)
def test_spice_number(text, value):
    assert figures.spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["abc", "1x", "1e", "{slope*2}", "", "1uu"])
def test_spice_number_garbled(text):
    with pytest.raises(FigureError):
        figures.spice_number(text)


def test_constants_case_file():
    assert CONSTANTS == pytest.approx({"slope": 360e-6, "gain_typical": 2.0, "tail_nominal": 10e-6}, rel=1e-12)


def test_product_constants():
    constants = figures.read_constants()
    assert constants["slope"] == pytest.approx(0.360e-3, rel=1e-12)
    assert constants["tail_nominal"] == pytest.approx(2e-6, rel=1e-12)


@pytest.mark.parametrize(
    "text",
    [
        ".param slope=0.36m\n.param gain_typical=1.9\n",
        ".param slope=0.36m\n.param gain_typical=1.9\n* .param tail_nominal=10u\n",
        ".param slope=0.36m\n.param gain_typical=1.9\n.param tail_nominal=10x\n",
        ".param slope=0.36m\n.param gain_typical=1.9\n.param tail_nominal=10u\n.param slope=1m\n",
        "",
    ],
)
def test_constants_garbled(tmp_path, text):
    path = tmp_path / "constants.inc"
    path.write_text(text)
    with pytest.raises(FigureError):
        figures.read_constants(path)


def test_constants_missing(tmp_path):
    with pytest.raises(FigureError, match="missing"):
        figures.read_constants(tmp_path / "constants.inc")


# data files

@pytest.mark.parametrize(
    "text",
    [
        "",
        "temp vout tail\n",
        "temp vout tail\n0 0.1 1e-5\n5 abc 1e-5\n",
        "temp vout tail\n0 0.1 1e-5\n5 nan 1e-5\n",
        "temp vout tail\n0 0.1 1e-5\n5 0.1\n",
        "temp vout vout tail\n0 0.1 0 1e-5\n",
    ],
)
def test_table_garbled(tmp_path, text):
    path = tmp_path / "data.dat"
    path.write_text(text)
    with pytest.raises(FigureError):
        figures.Table(path)


def test_table_complex_vector():
    with pytest.raises(FigureError, match="repeats"):
        figures.Table(CASES / "gain_complex.dat")


def test_table_missing(tmp_path):
    with pytest.raises(FigureError, match="missing"):
        figures.Table(tmp_path / "data.dat")


def test_table_missing_column(tmp_path):
    data = table(tmp_path, ["temp", "vout"], [[0.0, 5.0], [0.1, 0.2]])
    with pytest.raises(FigureError, match="tail"):
        data["tail"]


# sense

SENSE_T = np.arange(0.0, 70.1, 5.0)


@pytest.mark.parametrize("curvature", [2e-6, -2e-6])
def test_nonlinearity_parabola(curvature):
    vout = SLOPE * (SENSE_T + 273.15) + curvature * (SENSE_T - 35) ** 2
    # the best-fit line of a symmetric parabola is level at its mean, 1400/3 C^2 on this grid
    expected = abs(curvature) * (35**2 - 1400 / 3) / SLOPE
    assert figures.nonlinearity_c(SENSE_T, vout, SLOPE) == pytest.approx(expected, rel=1e-6)


def test_nonlinearity_straight_line():
    assert figures.nonlinearity_c(SENSE_T, 0.1 + SLOPE * SENSE_T, SLOPE) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize(
    "temperature",
    [np.array([0.0, 70.0, 70.0]), np.arange(0.0, 65.1, 5.0), np.arange(5.0, 70.1, 5.0)],
)
def test_nonlinearity_short_sweep(temperature):
    with pytest.raises(FigureError):
        figures.nonlinearity_c(temperature, SLOPE * temperature, SLOPE)


# gain

def test_gain_at_lowest_frequency():
    frequency = np.array([1e3, 1.0, 10.0])
    gain = np.array([1.0, 2.04, 1.5])
    assert figures.gain_error_pct(frequency, gain, 2.0) == pytest.approx(2.0, rel=1e-9)
    gain = np.array([3.0, 1.94, 2.2])
    assert figures.gain_error_pct(frequency, gain, 2.0) == pytest.approx(-3.0, rel=1e-9)


# supply

def test_supply_shift():
    supply = np.linspace(1.08, 1.32, 25)
    vout = 0.11 + 0.72e-3 * np.sin(np.pi * (supply - 1.08) / 0.24)
    assert figures.shift_c(supply, vout, SLOPE) == pytest.approx(2.0, rel=1e-6)
    assert figures.shift_c(supply, -vout, SLOPE) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("supply", [np.linspace(1.10, 1.32, 23), np.linspace(1.08, 1.30, 23)])
def test_supply_short_sweep(supply):
    with pytest.raises(FigureError):
        figures.shift_c(supply, 0 * supply, SLOPE)


# limiter regulation over the supply sweep

REGULATION_SUPPLY = np.linspace(1.08, 1.32, 25)


def limited_gate(supply, knee=1.109):
    # follows the supply less 3 mV up to the knee, then rises 10 mV/V
    return np.minimum(supply - 3e-3, knee - 3e-3 + 0.01 * (supply - knee))


def test_regulation_known_answer():
    vout = 0.1117 + 0.59e-3 * (REGULATION_SUPPLY - 1.2) - 8e-3 * np.clip(1.11 - REGULATION_SUPPLY, 0, None)
    start, slope, note = figures.regulation(REGULATION_SUPPLY, vout, limited_gate(REGULATION_SUPPLY))
    assert start == pytest.approx(1.11, abs=1e-9)
    assert slope == pytest.approx(0.59, rel=1e-6)
    assert note is None


def test_regulation_falling_output_and_reversed_sweep():
    vout = 0.1117 - 0.59e-3 * (REGULATION_SUPPLY - 1.2)
    start, slope, _ = figures.regulation(REGULATION_SUPPLY[::-1], vout[::-1], limited_gate(REGULATION_SUPPLY)[::-1])
    assert start == pytest.approx(1.11, abs=1e-9)
    assert slope == pytest.approx(-0.59, rel=1e-6)


def test_regulation_later_knee():
    start, _, _ = figures.regulation(REGULATION_SUPPLY, 0 * REGULATION_SUPPLY, limited_gate(REGULATION_SUPPLY, 1.236))
    assert start == pytest.approx(1.24, abs=1e-9)


def test_regulation_never():
    start, slope, note = figures.regulation(REGULATION_SUPPLY, 0 * REGULATION_SUPPLY, REGULATION_SUPPLY - 3e-3)
    assert start == pytest.approx(1.32) and slope is None
    assert "does not regulate" in note


def test_supply_figures_missing_load_gate(tmp_path):
    data = table(tmp_path, ["v-sweep", "vout"], [REGULATION_SUPPLY, 0.11 + 0 * REGULATION_SUPPLY])
    with pytest.raises(FigureError):
        figures.supply(data, CONSTANTS, None)


# mismatch and noise

def test_mismatch_signed(tmp_path):
    data = table(tmp_path, ["index", "vout", "supply_current"], [[0.0], [-0.72e-3], [35e-6]])
    assert figures.mismatch(data, CONSTANTS, None)["output_c"] == pytest.approx(-2.0, rel=1e-9)


def test_mismatch_two_rows(tmp_path):
    data = table(tmp_path, ["index", "vout", "supply_current"], [[0.0, 1.0], [1e-3, 2e-3], [35e-6, 35e-6]])
    with pytest.raises(FigureError):
        figures.mismatch(data, CONSTANTS, None)


def test_noise(tmp_path):
    data = table(tmp_path, ["index", "onoise", "supply_current"], [[0.0], [18e-6], [35e-6]])
    assert figures.noise(data, CONSTANTS, None)["noise_c"] == pytest.approx(0.05, rel=1e-9)


def test_noise_negative():
    with pytest.raises(FigureError):
        figures.noise_c(-18e-6, SLOPE)


# running guard

GUARD_TIME = np.linspace(0.0, 45e-6, 9001)


def recovery(time, edge, amplitude, tau):
    # a jump at the edge that decays back with no ringing
    return amplitude * np.exp(-np.clip(time - edge, 0.0, None) / tau) * (time >= edge)


DC_FILES = {
    "sense": (["temp-sweep", "vout"], [SENSE_T, SLOPE * (SENSE_T + 273.15)]),
    "gain": (["frequency", "gain"], [np.array([1.0, 10.0, 100.0]), np.array([1.9, 1.9, 1.8])]),
    "supply": (["v-sweep", "vout", "load_gate"],
               [np.linspace(1.08, 1.32, 25), np.full(25, 0.11), np.minimum(np.linspace(1.08, 1.32, 25) - 3e-3, 1.106)]),
    "mismatch": (["index", "vout"], [np.array([0.0]), np.array([1e-4])]),
    "noise": (["index", "onoise"], [np.array([0.0]), np.array([1e-6])]),
    "limiter": (["time", "load_gate", "supply", "drive"],
                [GUARD_TIME, 1.12 - recovery(GUARD_TIME, 5e-6, 2e-3, 0.3e-6) + recovery(GUARD_TIME, 25e-6, 2e-3, 0.3e-6),
                 np.full(GUARD_TIME.size, 1.2), np.full(GUARD_TIME.size, 0.75)]),
    "impedance": (["frequency", "impedance"], [np.array([1.0, 1e6, 1e7]), np.array([4e4, 3e4, 4e3])]),
}


def write_dc(folder, bench, lowest, lowest_drop=0.41, guards=("supply_current", "load_drop")):
    names, columns = DC_FILES[bench]
    supply_current = np.full(len(columns[0]), 40e-6)
    supply_current[-1] = lowest
    load_drop = np.full(len(columns[0]), 0.41)
    load_drop[-1] = lowest_drop
    guard_columns = {"supply_current": supply_current, "load_drop": load_drop}
    write_table(folder / f"{bench}.dat", names + list(guards), columns + [guard_columns[name] for name in guards])


@pytest.mark.parametrize("bench", DC_FILES)
def test_running_guard(tmp_path, bench):
    write_dc(tmp_path, bench, 21.9e-6)
    with pytest.raises(FigureError, match="supply current of 21.9 uA is under 22 uA"):
        figures.figures(bench, tmp_path, CONSTANTS)
    write_dc(tmp_path, bench, 22.1e-6)
    assert figures.figures(bench, tmp_path, CONSTANTS)


@pytest.mark.parametrize("current, passes", [(28.4e-6, True), (45.5e-6, True), (17.4e-6, False), (6.5e-6, False), (-35e-6, False)])
def test_running_guard_measured_levels(current, passes):
    # the lowest and highest running and dead levels measured, and a current of the wrong sign
    if passes:
        figures.check_running(np.array([40e-6, current]))
    else:
        with pytest.raises(FigureError, match="have not started"):
            figures.check_running(np.array([40e-6, current]))


@pytest.mark.parametrize("bench", DC_FILES)
@pytest.mark.parametrize("missing", ["supply_current", "load_drop"])
def test_running_guard_missing_column(tmp_path, bench, missing):
    write_dc(tmp_path, bench, 40e-6, guards=[name for name in ("supply_current", "load_drop") if name != missing])
    with pytest.raises(FigureError, match=f"no column {missing}"):
        figures.figures(bench, tmp_path, CONSTANTS)


@pytest.mark.parametrize("text", ["35e-6 0.41\n1.32 0.11 35u 0.41", "35e-6 0.41\n1.32 0.11 35e-6 0.41m"])
def test_running_guard_garbled_column(tmp_path, text):
    (tmp_path / "supply.dat").write_text(f"v-sweep vout supply_current load_drop\n1.08 0.11 {text}\n")
    with pytest.raises(FigureError, match="not a number"):
        figures.figures("supply", tmp_path, CONSTANTS)


BELOW_DROP, ABOVE_DROP = 0.289, 0.291
BELOW_MESSAGE = "drop of 289 mV is under 290 mV, so the pair's tail carries no current"
MEASURED_DROPS = [(0.374, True), (0.453, True), (0.216, False), (0.014, False), (-0.41, False)]


@pytest.mark.parametrize("bench", DC_FILES)
def test_tail_guard(tmp_path, bench):
    write_dc(tmp_path, bench, 40e-6, BELOW_DROP)
    with pytest.raises(FigureError, match=BELOW_MESSAGE):
        figures.figures(bench, tmp_path, CONSTANTS)
    write_dc(tmp_path, bench, 40e-6, ABOVE_DROP)
    assert figures.figures(bench, tmp_path, CONSTANTS)


@pytest.mark.parametrize("drop, passes", MEASURED_DROPS)
def test_tail_guard_measured_levels(drop, passes):
    # the lowest and highest running and dead levels measured, and a drop of the wrong sign
    if passes:
        figures.check_load_drop(np.array([0.41, drop]))
    else:
        with pytest.raises(FigureError, match="tail carries no current"):
            figures.check_load_drop(np.array([0.41, drop]))


def test_tail_current_guard():
    figures.check_tail(np.array([2e-6, 1.01e-6]), 2e-6)
    with pytest.raises(FigureError, match="below half"):
        figures.check_tail(np.array([2e-6, 0.99e-6]), 2e-6)


# enable

TIME = np.round(np.arange(0.0, 100.001, 0.05), 6) * 1e-6
FINAL = 1.2


def ramp(end):
    return np.interp(TIME, [0.0, end], [0.0, FINAL])


def edges(*times):
    """Enable that toggles at each time, starting low, with 0.1 us edges."""
    points, levels, level = [0.0], [0.0], 0.0
    for time in times:
        points += [time - 0.05e-6, time + 0.05e-6]
        levels += [level, FINAL - level]
        level = FINAL - level
    return np.interp(TIME, points, levels)


def settling(start, tau, final):
    amplitude = BAND * math.exp(3)
    return final + amplitude * np.exp(-np.clip(TIME - start, 0, None) / tau)


# supply within 1 mV 8.333 ns before the end of a 10 us ramp, 12.5 ns before that of a 15 us one
SEQUENCES = [
    (ramp(10e-6), edges(20e-6), 20e-6),
    (ramp(10e-6), ramp(10e-6), 10e-6 - 8.3333e-9),
    (ramp(15e-6), np.full(TIME.size, FINAL), 15e-6 - 12.5e-9),
    (ramp(10e-6), edges(15e-6, 25e-6, 30e-6), 30e-6),
]


@pytest.mark.parametrize("k", range(4))
def test_sequence_start(k):
    supply, enable, start = SEQUENCES[k]
    assert figures.sequence_start(TIME, supply, enable) == pytest.approx(start, abs=1e-12)


def enable_columns(taus, offsets, temperature, idd=None):
    names, columns = ["time"], [TIME]
    for k, ((supply, enable, start), tau, offset) in enumerate(zip(SEQUENCES, taus, offsets), start=1):
        final = SLOPE * (temperature + 273.15 + offset)
        names += [f"supply{k}", f"en{k}", f"out{k}"]
        columns += [supply, enable, settling(start, tau, final)]
    names.append("idd")
    columns.append(-(10e-6 + TIME) if idd is None else idd)
    return names, columns


@pytest.mark.parametrize(
    "taus, offsets",
    [([2e-6, 1e-6, 1.5e-6, 3e-6], [1.5, -2.5, 0.5, 1.0]), ([3e-6, 1.5e-6, 1e-6, 2e-6], [1.0, 0.5, 2.5, -1.5])],
)
def test_enable_worst(tmp_path, taus, offsets):
    data = table(tmp_path, *enable_columns(taus, offsets, 37.0))
    result = figures.enable(data, CONSTANTS, 37.0)
    assert result["error_c"] == pytest.approx(2.5, abs=1e-4)
    assert result["settle_us"] == pytest.approx(9.0, abs=1e-3)
    # -idd rises 1 uA per us from 10 uA, so its mean over 95 to 100 us is 107.5 uA
    assert result["idd_ua"] == pytest.approx(107.5, rel=1e-6)
    # over 14 to 19 us, before the en edge of sequence 1 at 20 us, the mean is 26.5 uA
    assert result["shutdown_na"] == pytest.approx(26500.0, rel=1e-6)


def test_idd_nonuniform_steps():
    time = np.array([0.0, 94e-6, 96e-6, 96.5e-6, 100e-6])
    idd = -(10e-6 + time)
    assert figures.idd_ua(time, idd) == pytest.approx(107.5, rel=1e-9)


def test_shutdown_before_first_rising_edge():
    supply = np.interp(TIME, [0.0, 5e-6], [0.0, FINAL])
    enable = edges(15e-6, 25e-6, 30e-6)
    idd = -np.where((enable > FINAL / 2) | (TIME < 5e-6), 5e-6, 50e-9)
    assert figures.shutdown_na(TIME, idd, supply, enable) == pytest.approx(50.0, rel=1e-9)
    # a positive current into the supply reads as the same magnitude
    assert figures.shutdown_na(TIME, -idd, supply, enable) == pytest.approx(50.0, rel=1e-9)


@pytest.mark.parametrize(
    "supply, enable, message",
    [
        (ramp(10e-6), np.zeros(TIME.size), "never rises"),
        (ramp(10e-6), edges(15e-6), "has not settled"),
        (ramp(100e-6), edges(50e-6), "has not settled"),
    ],
)
def test_shutdown_without_window(supply, enable, message):
    with pytest.raises(FigureError, match=message):
        figures.shutdown_na(TIME, np.full(TIME.size, -50e-9), supply, enable)


def test_settle_before_start_is_zero():
    out = np.where(TIME < 15e-6, 0.0, 0.1)
    assert figures.settle_time(TIME, out, 20e-6, BAND) == 0.0
    assert figures.settle_time(TIME, np.full(TIME.size, 0.1), 20e-6, BAND) == 0.0


@pytest.mark.parametrize("rise, passes", [(60e-6, True), (61e-6, False)])
def test_enable_record_after_start(tmp_path, rise, passes):
    names, columns = enable_columns([1e-6] * 4, [0.0] * 4, 37.0)
    columns[names.index("en2")] = edges(rise)
    data = table(tmp_path, names, columns)
    if passes:
        assert figures.enable(data, CONSTANTS, 37.0)["settle_us"] == pytest.approx(3.0, abs=1e-3)
    else:
        with pytest.raises(FigureError, match="record after its start"):
            figures.enable(data, CONSTANTS, 37.0)


def test_enable_missing_vector(tmp_path):
    names, columns = enable_columns([1e-6] * 4, [0.0] * 4, 37.0)
    data = table(tmp_path, names[:-4] + names[-1:], columns[:-4] + columns[-1:])
    with pytest.raises(FigureError, match="out4"):
        figures.enable(data, CONSTANTS, 37.0)


def test_enable_needs_temperature(tmp_path):
    data = table(tmp_path, *enable_columns([1e-6] * 4, [0.0] * 4, 37.0))
    with pytest.raises(FigureError, match="SIGNOFF_TEMP"):
        figures.enable(data, CONSTANTS, None)


# command line, as the sign-off tool runs it

PRODUCT = figures.read_constants()


def test_command_enable(tmp_path):
    names, columns = enable_columns([2e-6, 1e-6, 1.5e-6, 3e-6], [1.5, -2.5, 0.5, 1.0], 70.0, np.full(TIME.size, -25e-6))
    write_table(tmp_path / "enable.dat", names, columns)
    status, lines = run("enable", tmp_path, "70")
    assert status == 0
    result = printed(lines)
    assert list(result) == ["error_c", "settle_us", "idd_ua", "shutdown_na"]
    assert result["error_c"] == pytest.approx(2.5 * SLOPE / PRODUCT["slope"], abs=1e-3)
    assert result["idd_ua"] == pytest.approx(25.0, rel=1e-5)
    assert result["shutdown_na"] == pytest.approx(25000.0, rel=1e-5)


def test_command_gain(tmp_path):
    frequency = np.array([1.0, 10.0, 100.0])
    gain = PRODUCT["gain_typical"] * np.array([1.02, 1.0, 0.9])
    write_table(tmp_path / "gain.dat", ["frequency", "gain", "supply_current", "load_drop"],
                [frequency, gain, np.full(3, 35e-6), np.full(3, 0.41)])
    status, lines = run("gain", tmp_path)
    assert status == 0
    assert printed(lines) == pytest.approx({"gain_error_pct": 2.0}, abs=1e-4)


def test_command_sense(tmp_path):
    vout = PRODUCT["slope"] * (SENSE_T + 273.15) + 1e-6 * (SENSE_T - 35) ** 2
    write_table(tmp_path / "sense.dat", ["temp-sweep", "vout", "supply_current", "load_drop"],
                [SENSE_T, vout, np.full(SENSE_T.size, 35e-6), np.full(SENSE_T.size, 0.41)])
    status, lines = run("sense", tmp_path)
    assert status == 0
    assert printed(lines) == pytest.approx({"nonlinearity_c": 1e-6 * (35**2 - 1400 / 3) / PRODUCT["slope"]}, rel=1e-5)


def expect_error(status, lines, text):
    assert status == 1
    assert len(lines) == 1 and lines[0].startswith("error:") and text in lines[0]


def test_command_running_guard(tmp_path):
    write_dc(tmp_path, "supply", 12e-6)
    expect_error(*run("supply", tmp_path), "the references have not started")


def test_command_tail_guard(tmp_path):
    write_dc(tmp_path, "supply", 40e-6, 0.2)
    expect_error(*run("supply", tmp_path), "the pair's tail carries no current")


def test_command_unknown_bench(tmp_path):
    expect_error(*run("nokit", tmp_path), "unknown bench")


def test_command_missing_file(tmp_path):
    expect_error(*run("noise", tmp_path), "missing")


def test_command_missing_temperature(tmp_path):
    write_table(tmp_path / "enable.dat", *enable_columns([1e-6] * 4, [0.0] * 4, 37.0))
    expect_error(*run("enable", tmp_path, None), "SIGNOFF_TEMP")
    expect_error(*run("enable", tmp_path, "warm"), "SIGNOFF_TEMP")


# limiter

STEP_TIME = np.round(np.arange(0.0, 45.0001, 0.005), 6) * 1e-6


def ringing(time, edge, amplitude, rebound):
    # a damped sine whose second peak is rebound times the first, opposite in sign
    after = np.clip(time - edge, 0.0, None)
    omega = 2 * np.pi / 1e-6
    sigma = -math.log(rebound) * omega / np.pi
    return np.where(time >= edge, amplitude * np.exp(-sigma * after) * np.sin(omega * after), 0.0)


def step_response(first, second):
    return 1.12 + ringing(STEP_TIME, 5e-6, -2e-3, first) + ringing(STEP_TIME, 25e-6, 2e-3, second)


def test_overshoot_known_answer():
    signal = step_response(0.25, 0.25)
    assert figures.overshoot_pct(STEP_TIME, signal, figures.STEP_EDGES) == pytest.approx(25.0, abs=0.2)


def test_overshoot_none_for_monotonic_recovery():
    signal = 1.12 - recovery(STEP_TIME, 5e-6, 2e-3, 0.3e-6)
    assert figures.overshoot_pct(STEP_TIME, signal, figures.STEP_EDGES[:1]) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("first, second", [(0.1, 0.3), (0.3, 0.1)])
def test_overshoot_worst_edge(first, second):
    signal = step_response(first, second)
    assert figures.overshoot_pct(STEP_TIME, signal, figures.STEP_EDGES) == pytest.approx(30.0, abs=0.3)


def test_overshoot_counts_only_the_expected_direction():
    # the level before the step sits above the settled one, and the dip after it recovers
    # without ringing, so a figure that took the larger swing either way would read 15 %
    signal = np.where(STEP_TIME < 5e-6, 1.12 + 0.4e-3, 1.12 - recovery(STEP_TIME, 5e-6, 0.064e-3, 3e-6))
    edges = figures.STEP_EDGES[:1]
    assert figures.overshoot_pct(STEP_TIME, signal, edges) == pytest.approx(0.0, abs=0.01)


def test_overshoot_wrong_direction_fails():
    # a load step that raises load_gate means a swapped step or probe
    signal = 1.12 + recovery(STEP_TIME, 5e-6, 2e-3, 0.3e-6)
    with pytest.raises(FigureError, match="the expected way"):
        figures.overshoot_pct(STEP_TIME, signal, figures.STEP_EDGES[:1])


def test_overshoot_flat_record_fails():
    with pytest.raises(FigureError, match="moves the node by only"):
        figures.overshoot_pct(STEP_TIME, np.full(STEP_TIME.size, 1.12), figures.STEP_EDGES)


def test_overshoot_short_record_fails():
    short = STEP_TIME[STEP_TIME < 20e-6]
    with pytest.raises(FigureError, match="fewer than 20 points after it"):
        figures.overshoot_pct(short, step_response(0.2, 0.2)[: short.size], figures.STEP_EDGES)


def drive_dip(time):
    # the pass device's gate at 756 mV, pulled 12 mV lower while the step draws its current
    return 0.756 - 0.012 * ((time >= 5e-6) & (time < 25e-6))


def test_headroom_known_answer():
    load_gate = step_response(0.25, 0.1)
    headroom, drive = figures.pass_headroom(STEP_TIME, np.full(STEP_TIME.size, 1.2), load_gate, drive_dip(STEP_TIME), 5e-6)
    assert headroom == pytest.approx(80.0, abs=1e-6)
    assert drive == pytest.approx(744.0, abs=1e-6)


def test_headroom_reads_before_the_step():
    # a drop that the step widens to 82 mV must still read as the 80 mV before it
    load_gate = np.where(STEP_TIME < 5e-6, 1.12, 1.118)
    headroom, _ = figures.pass_headroom(STEP_TIME, np.full(STEP_TIME.size, 1.2), load_gate, drive_dip(STEP_TIME), 5e-6)
    assert headroom == pytest.approx(80.0, abs=1e-6)


def test_headroom_in_dropout():
    # load_gate follows vdd 3 mV below it, and the gate sits on the sink's floor
    supply = np.full(STEP_TIME.size, 1.08)
    headroom, drive = figures.pass_headroom(STEP_TIME, supply, supply - 3e-3, np.full(STEP_TIME.size, 0.11), 5e-6)
    assert headroom == pytest.approx(3.0, abs=1e-6)
    assert drive == pytest.approx(110.0, abs=1e-6)


def test_headroom_needs_a_point_before_the_step():
    late = STEP_TIME[STEP_TIME >= 5e-6]
    with pytest.raises(FigureError, match="no point before the step"):
        figures.pass_headroom(late, np.full(late.size, 1.2), np.full(late.size, 1.12), np.full(late.size, 0.75), 5e-6)


LIMITER_NAMES = ["time", "load_gate", "supply", "drive", "supply_current", "load_drop"]


def limiter_columns():
    return [STEP_TIME, step_response(0.25, 0.1), np.full(STEP_TIME.size, 1.2), drive_dip(STEP_TIME), np.full(STEP_TIME.size, 35e-6),
            np.full(STEP_TIME.size, 0.41)]


def test_command_limiter(tmp_path):
    write_table(tmp_path / "limiter.dat", LIMITER_NAMES, limiter_columns())
    status, lines = run("limiter", tmp_path)
    assert status == 0
    assert printed(lines) == pytest.approx({"overshoot_pct": 25.0, "headroom_mv": 80.0, "drive_mv": 744.0}, abs=0.2)


@pytest.mark.parametrize("missing", ["load_gate", "supply", "drive"])
def test_command_limiter_missing_column(tmp_path, missing):
    keep = [k for k, name in enumerate(LIMITER_NAMES) if name != missing]
    columns = limiter_columns()
    write_table(tmp_path / "limiter.dat", [LIMITER_NAMES[k] for k in keep], [columns[k] for k in keep])
    expect_error(*run("limiter", tmp_path), f"no column {missing}")


def limiter_with_headroom(tmp_path, supply, headroom):
    columns = limiter_columns()
    columns[2] = np.full(STEP_TIME.size, supply)
    columns[1] = columns[1] - columns[1][0] + supply - headroom
    write_table(tmp_path / "limiter.dat", LIMITER_NAMES, columns)
    return run("limiter", tmp_path)


@pytest.mark.parametrize("supply, headroom", [(1.2, 2e-3), (1.2, 9.9e-3), (1.32, 2.1e-3)])
def test_command_limiter_open_loop(tmp_path, supply, headroom):
    expect_error(*limiter_with_headroom(tmp_path, supply, headroom), "loop is open")


@pytest.mark.parametrize("supply, headroom", [(1.2, 10.1e-3), (1.08, 2e-3), (1.19, 2e-3)])
def test_command_limiter_loop_or_dropout(tmp_path, supply, headroom):
    status, lines = limiter_with_headroom(tmp_path, supply, headroom)
    assert status == 0
    assert printed(lines)["headroom_mv"] == pytest.approx(headroom * 1e3, abs=1e-3)


def test_command_limiter_garbled_drive(tmp_path):
    text = "time load_gate supply drive supply_current load_drop\n0 1.12 1.2 0.75 35e-6 0.41\n1e-6 1.12 1.2 0.75m 35e-6 0.41\n"
    (tmp_path / "limiter.dat").write_text(text)
    expect_error(*run("limiter", tmp_path), "not a number")


# impedance

SWEEP = np.logspace(0, 9, 181)


def single_pole(resistance, pole, frequency=SWEEP):
    return resistance / np.abs(1 + 1j * frequency / pole)


def test_impedance_single_pole(tmp_path):
    data = table(tmp_path, ["frequency", "impedance", "supply_current"], [SWEEP, single_pole(45e3, 1.3e6), np.full(SWEEP.size, 35e-6)])
    result = figures.impedance(data, CONSTANTS, None)
    assert result["impedance_kohm"] == pytest.approx(45.0, rel=1e-6)
    # the 6 dB point of the same pole lies at 1.73 times its frequency
    assert result["pole_khz"] == pytest.approx(1300.0, rel=2e-3)


def test_impedance_no_pole_in_sweep():
    frequency = SWEEP[SWEEP <= 1e6]
    with pytest.raises(FigureError, match="within 3 dB"):
        figures.output_impedance(frequency, single_pole(45e3, 1.3e6, frequency), 1.0)


def test_impedance_pole_near_reading():
    with pytest.raises(FigureError, match="too close"):
        figures.output_impedance(SWEEP, single_pole(45e3, 50.0), 1.0)


def test_impedance_sweep_start():
    frequency = SWEEP[SWEEP >= 10.0]
    with pytest.raises(FigureError, match="starts at 10 Hz"):
        figures.output_impedance(frequency, single_pole(45e3, 1.3e6, frequency), 1.0)


def test_impedance_falling_frequency(tmp_path):
    frequency = SWEEP[::-1]
    data = table(tmp_path, ["frequency", "impedance", "supply_current"], [frequency, single_pole(45e3, 1.3e6, frequency), np.full(SWEEP.size, 35e-6)])
    with pytest.raises(FigureError, match="positive and rising"):
        figures.impedance(data, CONSTANTS, None)


def test_command_impedance(tmp_path):
    names = ["frequency", "impedance", "supply_current", "load_drop"]
    write_table(tmp_path / "impedance.dat", names, [SWEEP, single_pole(22e3, 2.6e6), np.full(SWEEP.size, 35e-6), np.full(SWEEP.size, 0.41)])
    status, lines = run("impedance", tmp_path)
    assert status == 0
    assert printed(lines) == pytest.approx({"impedance_kohm": 22.0, "pole_khz": 2600.0}, rel=2e-3)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "missing"),
        ("frequency impedance supply_current\n1 4.5e4 35e-6\n10 4.5e4\n", "cells"),
        ("frequency impedance impedance supply_current\n1 4.5e4 0 35e-6\n", "repeats"),
        ("frequency supply_current load_drop\n1 35e-6 0.41\n10 35e-6 0.41\n", "no column impedance"),
    ],
)
def test_command_impedance_bad_file(tmp_path, text, message):
    if text is not None:
        (tmp_path / "impedance.dat").write_text(text)
    expect_error(*run("impedance", tmp_path), message)


# start-up

START_TIME = np.round(np.arange(0.0, 80.001, 0.05), 6) * 1e-6
START_EDGE = 20e-6
START_FINAL = 0.111
RUNNING = 35e-6


def start_record(begin=START_EDGE, tau=2e-6, current=RUNNING, enable_times=(START_EDGE,), supply_end=10e-6, falling=False):
    """The output leaves 0 at begin and nears its final value with time constant tau."""
    supply = np.interp(START_TIME, [0.0, supply_end], [0.0, FINAL])
    points, levels, level = [0.0], [0.0], 0.0
    for time in enable_times:
        points += [time - 0.005e-6, time + 0.005e-6]
        levels += [level, FINAL - level]
        level = FINAL - level
    enable = np.interp(START_TIME, points, levels)
    if falling:
        enable = FINAL - enable
    after = np.clip(START_TIME - begin, 0.0, None)
    out = np.where(START_TIME < begin, 0.0, START_FINAL * (1 - np.exp(-after / tau)))
    idd = -np.where(START_TIME < START_EDGE, 30e-9, current)
    return ["time", "supply", "en", "out", "idd"], [START_TIME, supply, enable, out, idd]


def start_settle(begin, tau):
    # the output enters the band around its final value where the exponential falls to it
    return begin - START_EDGE + tau * math.log(START_FINAL / BAND)


def start_figures(tmp_path, **options):
    return figures.startup(table(tmp_path, *start_record(**options)), CONSTANTS, 37.0)


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_startup_clean(tmp_path, tau):
    result, notes = start_figures(tmp_path, tau=tau)
    assert result["settle_us"] == pytest.approx(start_settle(START_EDGE, tau) * 1e6, abs=0.02)
    assert result["idd_ua"] == pytest.approx(35.0, rel=1e-9)
    assert notes == []


def test_startup_delayed_but_held(tmp_path):
    # settled 39.5 us after the edge, held 20.5 us to the end of the record
    result, notes = start_figures(tmp_path, begin=START_EDGE + 39.5e-6 - 2e-6 * math.log(START_FINAL / BAND))
    assert result["settle_us"] == pytest.approx(39.5, abs=0.02)
    assert notes == []


# A start that is not shown settled reads as the whole 60 us after the edge, over the row's 20 us.
def test_startup_late(tmp_path):
    # settled 40.5 us after the edge, so held only 19.5 us
    result, notes = start_figures(tmp_path, begin=START_EDGE + 40.5e-6 - 2e-6 * math.log(START_FINAL / BAND))
    assert result["settle_us"] == pytest.approx(60.0, abs=1e-6)
    assert len(notes) == 1 and "holds its band for the last 19.5 us" in notes[0]


def test_startup_stuck(tmp_path):
    names, columns = start_record(current=12e-6)
    columns[names.index("out")] = np.zeros(START_TIME.size)
    result, notes = figures.startup(table(tmp_path, names, columns), CONSTANTS, 37.0)
    assert result == pytest.approx({"settle_us": 60.0, "idd_ua": 12.0}, abs=1e-6)
    assert len(notes) == 1 and "12 uA, under 22 uA, so the macro is not running" in notes[0]


@pytest.mark.parametrize("current, passes", [(22.1e-6, True), (21.9e-6, False), (-RUNNING, False)])
def test_startup_current_threshold(tmp_path, current, passes):
    result, notes = start_figures(tmp_path, current=current)
    if passes:
        assert result["settle_us"] == pytest.approx(start_settle(START_EDGE, 2e-6) * 1e6, abs=0.02)
        assert notes == []
    else:
        assert result["settle_us"] == pytest.approx(60.0, abs=1e-6)
        assert "not running" in notes[0]


def test_startup_short_record(tmp_path):
    names, columns = start_record()
    keep = START_TIME <= 79e-6
    data = table(tmp_path, names, [column[keep] for column in columns])
    with pytest.raises(FigureError, match="59 us after the en edge, not the 60 us needed"):
        figures.startup(data, CONSTANTS, 37.0)


@pytest.mark.parametrize(
    "options, message",
    [
        ({"enable_times": ()}, "en rises 0 times"),
        ({"enable_times": (START_EDGE, 30e-6, 35e-6)}, "en rises 2 times"),
        ({"falling": True}, "en rises 0 times"),
        ({"supply_end": 25e-6}, "has not settled by the en edge"),
    ],
)
def test_startup_bad_sequence(tmp_path, options, message):
    data = table(tmp_path, *start_record(**options))
    with pytest.raises(FigureError, match=message):
        figures.startup(data, CONSTANTS, 37.0)


def test_command_startup(tmp_path):
    write_table(tmp_path / "startup.dat", *start_record(tau=1.5e-6))
    status, lines = run("startup", tmp_path)
    assert status == 0
    band = 0.1 * PRODUCT["slope"]
    expected = 1.5 * math.log(START_FINAL / band)
    assert printed(lines) == pytest.approx({"settle_us": expected, "idd_ua": 35.0}, abs=0.02)


def test_command_startup_not_running(tmp_path):
    write_table(tmp_path / "startup.dat", *start_record(current=12e-6))
    status, lines = run("startup", tmp_path)
    assert status == 0
    assert lines[0].startswith("note: not settled within the record") and "=" not in lines[0]
    assert printed(lines[1:]) == pytest.approx({"settle_us": 60.0, "idd_ua": 12.0}, abs=1e-6)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "missing"),
        ("time supply en out idd\n0 0 0 0 0\n1e-6 1.2 0 0.1\n", "cells"),
        ("time supply en out idd\n0 0 0 0 0\n1e-6 1.2 abc 0.1 -35e-6\n", "not a number"),
        ("time supply en idd\n0 0 0 0\n1e-6 1.2 1.2 -35e-6\n", "no column out"),
    ],
)
def test_command_startup_bad_file(tmp_path, text, message):
    if text is not None:
        (tmp_path / "startup.dat").write_text(text)
    expect_error(*run("startup", tmp_path), message)


# sampling

TRACK_TIME = np.round(np.arange(0.0, 8.0001, 0.001), 6) * 1e-6
# the mid-level crossings of the drive's 2 ns edges
OPEN, CLOSE = 2.001e-6, 2.121e-6
SETTLED = 0.1117
TRACK_NAMES = ["time", "drive", "out", "supply_current", "load_drop"]


def sample_record(step=-10e-3, tau=100e-9, held=0.0, final=0.0, dips=(), current=RUNNING, drop=0.41):
    """outp - outn settled, moved by held while the switches are open, then back from step to final past SETTLED.

    Each dip is a time after the closing edge, a depth and a width.
    """
    drive = np.interp(TRACK_TIME, [0.0, 2.0e-6, 2.002e-6, 2.12e-6, 2.122e-6, 1.0], [FINAL, FINAL, 0.0, 0.0, FINAL, FINAL])
    out = np.full(TRACK_TIME.size, SETTLED)
    out[(TRACK_TIME >= OPEN) & (TRACK_TIME < CLOSE)] += held
    closed = TRACK_TIME >= CLOSE
    out[closed] += final + step * np.exp(-(TRACK_TIME[closed] - CLOSE) / tau)
    for at, depth, width in dips:
        out -= depth * np.exp(-(((TRACK_TIME - CLOSE - at) / width) ** 2))
    return [TRACK_TIME, drive, out, np.full(TRACK_TIME.size, current), np.full(TRACK_TIME.size, drop)]


def track(columns, keep=slice(None)):
    time, drive, out = (column[keep] for column in columns[:3])
    return figures.track_time(time, drive, out, BAND)


@pytest.mark.parametrize("step, dip", [(-10e-3, 10e-3 / SLOPE), (10e-3, 0.0)])
def test_track_known_answer(step, dip):
    # 10 mV decays to the 36 uV band in 100 ns x ln(277.8) = 562.7 ns after the closing edge
    returned, fall = track(sample_record(step=step))
    assert returned * 1e9 == pytest.approx(562.68, abs=1.0)
    assert fall / SLOPE == pytest.approx(dip, abs=1e-3)


def test_track_settled_before_the_switches_open():
    # The open outputs drift 2 mV and settle 18 uV high after the reconnect, so 10 mV
    # reaches the band at 1.5 times its width, in 100 ns x ln(185.2) = 522.1 ns.
    returned, _ = track(sample_record(held=2e-3, final=0.5 * BAND))
    assert returned * 1e9 == pytest.approx(522.14, abs=1.0)


@pytest.mark.parametrize("first, second, returned", [(10e-3, 3e-3, 1105.15), (3e-3, 10e-3, 1118.60)])
def test_track_worst_dip(first, second, returned):
    # two dips of 50 ns width at 0.2 and 1 us, the second in its band 50 ns x sqrt(ln(depth / band)) after its peak
    result, fall = track(sample_record(step=0.0, dips=((0.2e-6, first, 50e-9), (1.0e-6, second, 50e-9))))
    assert result * 1e9 == pytest.approx(returned, abs=1.0)
    assert fall == pytest.approx(10e-3, rel=1e-6)


@pytest.mark.parametrize(
    "options, keep, message",
    [
        ({}, TRACK_TIME >= 1.6e-6, "after the settled window"),
        ({}, TRACK_TIME <= CLOSE + 4.9e-6, "runs 4.9 us after the switches close, not the 5 us needed"),
        ({"final": 3 * BAND}, slice(None), "does not return within the record"),
        ({"tau": 1e-6}, slice(None), "does not return within the record"),
        ({"held": 0.0, "dips": ((-0.3e-6, 0.1e-3, 0.2e-6),)}, slice(None), "has not settled"),
    ],
)
def test_track_bad_record(options, keep, message):
    with pytest.raises(FigureError, match=message):
        track(sample_record(**options), keep)


@pytest.mark.parametrize(
    "drive, message",
    [
        (lambda drive: np.where(TRACK_TIME < CLOSE, drive, 0.0), "falls 1 and rises 0 times"),
        (lambda drive: np.full(TRACK_TIME.size, FINAL), "falls 0 and rises 0 times"),
        (lambda drive: FINAL - drive, "rises before it falls"),
    ],
)
def test_track_bad_drive(drive, message):
    columns = sample_record()
    columns[1] = drive(columns[1])
    with pytest.raises(FigureError, match=message):
        track(columns)


@pytest.mark.parametrize("current, drop, message", [(12e-6, 0.41, "have not started"), (RUNNING, 0.2, "tail carries no current")])
def test_sampling_dead_macro(tmp_path, current, drop, message):
    data = table(tmp_path, TRACK_NAMES, sample_record(current=current, drop=drop))
    with pytest.raises(FigureError, match=message):
        figures.sampling(data, CONSTANTS, 37.0)


def test_command_sampling(tmp_path):
    write_table(tmp_path / "sampling.dat", TRACK_NAMES, sample_record())
    status, lines = run("sampling", tmp_path)
    assert status == 0
    band = 0.1 * PRODUCT["slope"]
    assert printed(lines) == pytest.approx(
        {"track_ns": 100 * math.log(10e-3 / band), "dip_c": 10e-3 / PRODUCT["slope"]}, abs=1.0
    )


@pytest.mark.parametrize(
    "case, message", [(None, "missing"), ("garbled.dat", "not a number"), ("ragged.dat", "cells"), ("no_drive.dat", "no column drive")]
)
def test_command_sampling_bad_file(tmp_path, case, message):
    if case is not None:
        (tmp_path / "sampling.dat").write_text((CASES / "sampling" / case).read_text())
    expect_error(*run("sampling", tmp_path), message)
