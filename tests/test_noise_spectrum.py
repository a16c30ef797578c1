import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_spectrum.py"

sys.path.insert(0, str(SCRIPT.parent))
spec = importlib.util.spec_from_file_location("noise_spectrum", SCRIPT)
noise_spectrum = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_spectrum)
FigureError = noise_spectrum.FigureError
SLOPE = noise_spectrum.read_constants()["slope"]

SWEEP = np.logspace(-1, 5, 121)
# flicker of 2.6 uV/sqrt(Hz) at 1 Hz over a white floor of 66 nV/sqrt(Hz)
FLICKER = 2.6e-6**2
WHITE = 66e-9**2


def density(frequency=SWEEP, flicker=FLICKER, white=WHITE):
    return np.sqrt(flicker / frequency + white)


def write_table(path, columns, names=("frequency", "density", "supply_current", "load_drop")):
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def run(tmp_path, status=0, log_text=None):
    log = tmp_path / "run.log"
    if log_text is not None:
        log.write_text(log_text)
    done = subprocess.run(
        [sys.executable, str(SCRIPT), "--command", "signoff sim noise_spectrum", "--commit", "0123abc",
         "--status", str(status), "--log", str(log), str(tmp_path / "noise_spectrum.dat"), str(tmp_path / "record.txt")],
        cwd=ROOT, capture_output=True, text=True, timeout=30,
    )
    return done.returncode, (tmp_path / "record.txt").read_text()


# spectrum

@pytest.mark.parametrize("at", noise_spectrum.DECADES)
def test_density_at_decade(at):
    expected = math.sqrt(FLICKER / at + WHITE)
    assert noise_spectrum.density_at(SWEEP, density(), at) == pytest.approx(expected, rel=1e-9)


def test_density_between_points():
    # a pure 1/f power density is a straight line on log axes
    frequency = np.array([1.0, 10.0])
    assert noise_spectrum.density_at(frequency, density(frequency, white=0.0), 3.0) == pytest.approx(2.6e-6 / math.sqrt(3), rel=1e-9)


def test_density_outside_sweep():
    with pytest.raises(FigureError, match="not 0.1 Hz"):
        noise_spectrum.density_at(SWEEP[1:], density()[1:], 0.1)


@pytest.mark.parametrize(
    "flicker, white, expected",
    [
        (FLICKER, 0.0, 2.6e-6 * math.sqrt(math.log(1e3))),
        (0.0, WHITE, 66e-9 * math.sqrt(999.0)),
        (FLICKER, WHITE, math.sqrt(FLICKER * math.log(1e3) + WHITE * 999.0)),
    ],
)
def test_integrated_known_answer(flicker, white, expected):
    assert noise_spectrum.integrated(SWEEP, density(flicker=flicker, white=white), 1.0, 1e3) == pytest.approx(expected, rel=1e-3)


def test_integrated_off_grid_band():
    # a band whose ends fall between points of the sweep
    expected = 2.6e-6 * math.sqrt(math.log(800.0 / 1.5))
    assert noise_spectrum.integrated(SWEEP, density(white=0.0), 1.5, 800.0) == pytest.approx(expected, rel=1e-9)


def test_spectrum_guards(tmp_path):
    constants = noise_spectrum.read_constants()
    supply_current = np.full(SWEEP.size, 35e-6)
    load_drop = np.full(SWEEP.size, 0.41)
    values = density()
    values[5] = 0.0
    with pytest.raises(FigureError, match="not positive"):
        noise_spectrum.spectrum(noise_spectrum.Table(write_table(tmp_path / "a.dat", [SWEEP, values, supply_current, load_drop])), constants)
    with pytest.raises(FigureError, match="not positive and rising"):
        noise_spectrum.spectrum(noise_spectrum.Table(write_table(tmp_path / "b.dat", [SWEEP[::-1], density(), supply_current, load_drop])), constants)
    supply_current[-1] = 12e-6
    with pytest.raises(FigureError, match="have not started"):
        noise_spectrum.spectrum(noise_spectrum.Table(write_table(tmp_path / "c.dat", [SWEEP, density(), supply_current, load_drop])), constants)
    supply_current[-1] = 35e-6
    load_drop[-1] = 0.2
    with pytest.raises(FigureError, match="tail carries no current"):
        noise_spectrum.spectrum(noise_spectrum.Table(write_table(tmp_path / "d.dat", [SWEEP, density(), supply_current, load_drop])), constants)
    with pytest.raises(FigureError, match="no column load_drop"):
        noise_spectrum.spectrum(noise_spectrum.Table(
            write_table(tmp_path / "e.dat", [SWEEP, density(), supply_current], ("frequency", "density", "supply_current"))), constants)


# record, as make noise-spectrum writes it

def test_record_known_answer(tmp_path):
    write_table(tmp_path / "noise_spectrum.dat", [SWEEP, density(), np.full(SWEEP.size, 35e-6), np.full(SWEEP.size, 0.41)])
    status, text = run(tmp_path, log_text="noise_spectrum typical: done\nNot a sign-off. Schematic of tsense_bias\n")
    assert status == 0
    assert "signoff sim noise_spectrum" in text and "0123abc" in text
    assert "Not a sign-off. Schematic of tsense_bias" in text and "done" not in text
    rows = {}
    for line in text.splitlines():
        cells = line.split()
        if len(cells) == 2:
            rows[float(cells[0])] = float(cells[1])
    assert list(rows) == list(noise_spectrum.DECADES)
    for at, value in rows.items():
        assert value == pytest.approx(math.sqrt(FLICKER / at + WHITE) * 1e9, rel=1e-3)
    total = math.sqrt(FLICKER * math.log(1e3) + WHITE * 999.0)
    last = text.splitlines()[-1]
    assert f"{total * 1e6:.4g} uV rms" in last
    assert f"{total / SLOPE:.4g} C rms" in last


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "missing"),
        ("frequency density supply_current\n0.1 8e-6 35e-6\n1 abc 35e-6\n", "not a number"),
        ("frequency density supply_current\n0.1 8e-6 35e-6\n1 2e-6\n", "cells"),
        ("frequency supply_current\n0.1 35e-6\n1 35e-6\n", "no column density"),
    ],
)
def test_record_bad_data(tmp_path, text, message):
    if text is not None:
        (tmp_path / "noise_spectrum.dat").write_text(text)
    status, record = run(tmp_path)
    assert status == 1
    assert "FAILED" in record and message in record


def test_record_short_sweep(tmp_path):
    short = SWEEP[SWEEP <= 1e4]
    write_table(tmp_path / "noise_spectrum.dat", [short, density(short), np.full(short.size, 35e-6), np.full(short.size, 0.41)])
    status, record = run(tmp_path)
    assert status == 1
    assert "FAILED" in record and "not 100000 Hz" in record


def test_record_failed_simulation(tmp_path):
    # a data file left beside a failed run must not make a table
    write_table(tmp_path / "noise_spectrum.dat", [SWEEP, density(), np.full(SWEEP.size, 35e-6), np.full(SWEEP.size, 0.41)])
    status, record = run(tmp_path, status=2, log_text="first\nngspice: error on line 12\n")
    assert status == 1
    assert "status 2" in record and "error on line 12" in record
    assert "Density" not in record
