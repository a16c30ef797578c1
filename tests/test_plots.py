import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PLOT_CASES = CASES / "plots"
SCRIPT = ROOT / "doc" / "plots.py"

spec = importlib.util.spec_from_file_location("plots", SCRIPT)
plots = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plots)
figures = plots.figures
FigureError = plots.FigureError

CONSTANTS = figures.read_constants(CASES / "constants.inc")
PRODUCT = figures.read_constants()
SLOPE = CONSTANTS["slope"]
KELVIN = 273.15
SENSE_T = np.arange(0.0, 70.1, 5.0)
# the best-fit line of a symmetric parabola is level at its mean, 1400/3 C^2 on this grid
PARABOLA_MEAN = 1400 / 3
SUPPLY_CURRENT = 35e-6
LOAD_DROP = 0.41


def write_table(path, names, columns):
    path.parent.mkdir(parents=True, exist_ok=True)
    rows = np.column_stack(columns)
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(folder, temperature):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(f"* run at tt, 1.2 V, {temperature} C\n.temp {temperature}\n.end\n")


def parabola(curvature, temperature=SENSE_T):
    return SLOPE * (temperature + KELVIN) + curvature * (temperature - 35) ** 2


def write_sense(bench, curvatures=(1e-6, 2e-6, 3e-6)):
    for corner, curvature in zip(plots.SENSE_CORNERS, curvatures):
        vout = parabola(curvature)
        write_table(bench / corner / "sense.dat", ["temp-sweep", "vout", "supply_current", "load_drop"],
                    [SENSE_T, vout, np.full(SENSE_T.size, SUPPLY_CURRENT), np.full(SENSE_T.size, LOAD_DROP)])


EDGE = 300e-6
TIME = np.round(np.arange(0.0, 400.001, 0.5), 6) * 1e-6
FINAL = 1.2
STEP = 0.11


def enable_columns(time=TIME, rise=EDGE):
    names, columns = ["time"], [time]
    for k in range(1, 5):
        supply = np.interp(time, [0.0, 10e-6], [0.0, FINAL])
        # en rises over 1 us, so that its midpoint falls on a sample
        enable = np.interp(time, [0.0, rise, rise + 1e-6], [0.0, 0.0, FINAL]) if k == 1 else supply
        # each sequence settles to its own level 5 us after the edge, so a swapped sequence shows
        out = np.where(time >= rise + 5.5e-6, STEP * k, 0.0)
        names += [f"supply{k}", f"en{k}", f"out{k}"]
        columns += [supply, enable, out]
    return names, columns


def write_enable(bench, temperature=37):
    folder = bench / plots.STARTUP_RUN
    write_table(folder / "enable.dat", *enable_columns())
    write_deck(folder, temperature)


def write_sample(bench, number, error, temperature=37):
    folder = bench / f"typical_sample_{number}"
    vout = SLOPE * (temperature + KELVIN + error)
    write_table(folder / "mismatch.dat", ["vdd", "vout", "supply_current", "load_drop"], [[1.2], [vout], [SUPPLY_CURRENT], [LOAD_DROP]])
    write_deck(folder, temperature)


SAMPLE_ERRORS = (2.0, -1.0, 0.5)


def write_spec(spec):
    write_sense(spec / "sense")
    write_enable(spec / "enable")
    for number, error in enumerate(SAMPLE_ERRORS, start=1):
        write_sample(spec / "mismatch", number, error)
    return spec


# residual

def test_residual_parabola():
    curvature = 1e-6
    residual = plots.residual_c(SENSE_T, parabola(curvature), SLOPE)
    expected = curvature * ((SENSE_T - 35) ** 2 - PARABOLA_MEAN) / SLOPE
    assert residual == pytest.approx(expected, rel=1e-6, abs=1e-9)
    # above the line at the ends, below it in the middle
    assert residual[0] == pytest.approx(2.1065, abs=1e-3)
    assert residual[7] == pytest.approx(-1.2963, abs=1e-3)


def test_residual_peak_is_the_row():
    vout = SLOPE * SENSE_T + 2e-8 * (SENSE_T - 20) ** 3
    peak = np.max(np.abs(plots.residual_c(SENSE_T, vout, SLOPE)))
    assert peak == pytest.approx(figures.nonlinearity_c(SENSE_T, vout, SLOPE), rel=1e-9)


@pytest.mark.parametrize("temperature", [np.arange(0.0, 65.1, 5.0), np.array([0.0, 70.0, 70.0])])
def test_residual_short_sweep(temperature):
    with pytest.raises(FigureError):
        plots.residual_c(temperature, SLOPE * temperature, SLOPE)


# sense

def test_read_sense(tmp_path):
    write_sense(tmp_path)
    curves = plots.read_sense(tmp_path, CONSTANTS)
    assert list(curves) == ["typical", "slow_cold", "fast_hot"]
    for k, (temperature, vout, residual) in enumerate(curves.values(), start=1):
        assert temperature == pytest.approx(SENSE_T)
        assert vout[0] == pytest.approx(SLOPE * KELVIN + k * 1e-6 * 35**2, rel=1e-9)
        assert residual[7] == pytest.approx(-k * 1e-6 * PARABOLA_MEAN / SLOPE, rel=1e-6)


def test_read_sense_unsorted(tmp_path):
    write_sense(tmp_path)
    order = np.arange(SENSE_T.size)[::-1]
    vout = parabola(2e-6)
    write_table(tmp_path / "slow_cold" / "sense.dat", ["temp-sweep", "vout", "supply_current", "load_drop"],
                [SENSE_T[order], vout[order], np.full(SENSE_T.size, SUPPLY_CURRENT), np.full(SENSE_T.size, LOAD_DROP)])
    temperature, sorted_vout, _ = plots.read_sense(tmp_path, CONSTANTS)["slow_cold"]
    assert temperature == pytest.approx(SENSE_T)
    assert sorted_vout == pytest.approx(vout)


def test_read_sense_missing_corner(tmp_path):
    write_sense(tmp_path)
    shutil.rmtree(tmp_path / "fast_hot")
    with pytest.raises(FigureError, match="fast_hot is missing"):
        plots.read_sense(tmp_path, CONSTANTS)


def test_read_sense_missing_file(tmp_path):
    write_sense(tmp_path)
    (tmp_path / "typical" / "sense.dat").unlink()
    with pytest.raises(FigureError, match="missing"):
        plots.read_sense(tmp_path, CONSTANTS)


def test_read_sense_garbled(tmp_path):
    write_sense(tmp_path)
    shutil.copy(PLOT_CASES / "sense_cut.dat", tmp_path / "slow_cold" / "sense.dat")
    with pytest.raises(FigureError, match="not a number"):
        plots.read_sense(tmp_path, CONSTANTS)


def test_read_sense_reference_not_started(tmp_path):
    write_sense(tmp_path)
    write_table(tmp_path / "typical" / "sense.dat", ["temp-sweep", "vout", "supply_current", "load_drop"],
                [SENSE_T, parabola(1e-6), np.full(SENSE_T.size, 1e-9), np.full(SENSE_T.size, LOAD_DROP)])
    with pytest.raises(FigureError, match="have not started"):
        plots.read_sense(tmp_path, CONSTANTS)


def test_read_sense_tail_dead(tmp_path):
    write_sense(tmp_path)
    write_table(tmp_path / "typical" / "sense.dat", ["temp-sweep", "vout", "supply_current", "load_drop"],
                [SENSE_T, parabola(1e-6), np.full(SENSE_T.size, SUPPLY_CURRENT), np.full(SENSE_T.size, 0.2)])
    with pytest.raises(FigureError, match="tail carries no current"):
        plots.read_sense(tmp_path, CONSTANTS)


def test_read_sense_no_load_drop(tmp_path):
    write_sense(tmp_path)
    write_table(tmp_path / "typical" / "sense.dat", ["temp-sweep", "vout", "supply_current"],
                [SENSE_T, parabola(1e-6), np.full(SENSE_T.size, SUPPLY_CURRENT)])
    with pytest.raises(FigureError, match="no column load_drop"):
        plots.read_sense(tmp_path, CONSTANTS)


def test_read_sense_other_bench(tmp_path):
    write_sense(tmp_path)
    supply = np.linspace(1.08, 1.32, 15)
    write_table(tmp_path / "typical" / "sense.dat", ["v-sweep", "vout", "supply_current", "load_drop"],
                [supply, np.full(15, 0.11), np.full(15, SUPPLY_CURRENT), np.full(15, LOAD_DROP)])
    with pytest.raises(FigureError, match="not temp-sweep"):
        plots.read_sense(tmp_path, CONSTANTS)


# start-up

def test_startup_window(tmp_path):
    data = figures.Table(write_table(tmp_path / "enable.dat", *enable_columns()))
    time, out, enable = plots.startup_window(data)
    assert time[0] == pytest.approx(-10e-6, abs=0.5e-6)
    assert time[-1] == pytest.approx(40e-6, abs=0.5e-6)
    # en crosses half the supply at the middle of its edge
    assert np.interp(0.0, time, enable) == pytest.approx(FINAL / 2, abs=1e-9)
    assert np.interp(-0.5e-6, time, enable) == pytest.approx(0.0, abs=1e-9)
    assert np.interp(0.5e-6, time, enable) == pytest.approx(FINAL)
    assert np.all(out[time < 4.9e-6] == 0.0)
    assert np.all(out[time > 5.1e-6] == pytest.approx(STEP))


def test_startup_en_never_rises(tmp_path):
    names, columns = enable_columns()
    columns[names.index("en1")] = np.zeros(TIME.size)
    data = figures.Table(write_table(tmp_path / "enable.dat", names, columns))
    with pytest.raises(FigureError, match="en1 never rises"):
        plots.startup_window(data)


@pytest.mark.parametrize("rise", [365e-6, 5e-6])
def test_startup_short_record(tmp_path, rise):
    data = figures.Table(write_table(tmp_path / "enable.dat", *enable_columns(rise=rise)))
    with pytest.raises(FigureError, match="the record runs from"):
        plots.startup_window(data)


def test_startup_time_backwards(tmp_path):
    names, columns = enable_columns()
    columns[0] = columns[0].copy()
    columns[0][100], columns[0][101] = columns[0][101], columns[0][100]
    data = figures.Table(write_table(tmp_path / "enable.dat", names, columns))
    with pytest.raises(FigureError, match="backwards"):
        plots.startup_window(data)


def test_read_startup_temperature(tmp_path):
    write_enable(tmp_path, temperature=37)
    (time, out, enable), temperature = plots.read_startup(tmp_path)
    assert temperature == 37.0
    assert out[-1] == pytest.approx(STEP)


def test_read_startup_missing_run(tmp_path):
    write_table(tmp_path / "typical" / "enable.dat", *enable_columns())
    with pytest.raises(FigureError, match="typical_temp_37 is missing"):
        plots.read_startup(tmp_path)


# mismatch

def test_sample_error_case():
    # 0.122994 V at 0.360 mV/C reads 341.65 K in a run at 70 C
    assert plots.sample_error_c(PLOT_CASES / "sample_70", PRODUCT) == pytest.approx(-1.5, abs=1e-6)


@pytest.mark.parametrize("error", [2.0, -2.0])
def test_sample_error_signed(tmp_path, error):
    write_sample(tmp_path, 1, error)
    assert plots.sample_error_c(tmp_path / "typical_sample_1", CONSTANTS) == pytest.approx(error, abs=1e-6)


def test_sample_two_temperatures(tmp_path):
    write_sample(tmp_path, 1, 0.0)
    shutil.copy(PLOT_CASES / "run_two_temps.sp", tmp_path / "typical_sample_1" / "run.sp")
    with pytest.raises(FigureError, match="2 .temp lines"):
        plots.sample_error_c(tmp_path / "typical_sample_1", CONSTANTS)


def test_sample_missing_deck(tmp_path):
    write_sample(tmp_path, 1, 0.0)
    (tmp_path / "typical_sample_1" / "run.sp").unlink()
    with pytest.raises(FigureError, match="missing"):
        plots.sample_error_c(tmp_path / "typical_sample_1", CONSTANTS)


def test_read_mismatch_in_sample_order(tmp_path):
    errors = [0.1 * number for number in range(1, 12)]
    for number, error in enumerate(errors, start=1):
        write_sample(tmp_path, number, error)
    # a run at the corner alone is not a sample
    write_sample(tmp_path, 1, 9.0)
    (tmp_path / "typical_sample_1").rename(tmp_path / "typical")
    write_sample(tmp_path, 1, errors[0])
    assert plots.read_mismatch(tmp_path, CONSTANTS) == pytest.approx(errors, abs=1e-6)


def test_read_mismatch_gap(tmp_path):
    for number in (1, 2, 4):
        write_sample(tmp_path, number, 0.0)
    with pytest.raises(FigureError, match="samples 3$"):
        plots.read_mismatch(tmp_path, CONSTANTS)


def test_read_mismatch_too_few(tmp_path):
    write_sample(tmp_path, 1, 0.0)
    with pytest.raises(FigureError, match="1 sample folders"):
        plots.read_mismatch(tmp_path, CONSTANTS)


def test_read_mismatch_missing_file(tmp_path):
    for number in (1, 2, 3):
        write_sample(tmp_path, number, 0.0)
    (tmp_path / "typical_sample_2" / "mismatch.dat").unlink()
    with pytest.raises(FigureError, match="typical_sample_2/mismatch.dat is missing"):
        plots.read_mismatch(tmp_path, CONSTANTS)


# runs

def test_read_runs_one_spec(tmp_path):
    spec = write_spec(tmp_path / "spec")
    read = plots.read_runs([spec], CONSTANTS)
    assert {name: (folder, runs) for name, (folder, runs, _) in read.items()} == {
        "output_temperature.png": (spec / "sense", 3),
        "nonlinearity.png": (spec / "sense", 3),
        "startup.png": (spec / "enable" / "typical_temp_37", 1),
        "mismatch.png": (spec / "mismatch", 3),
    }
    assert read["mismatch.png"][2] == pytest.approx(SAMPLE_ERRORS, abs=1e-6)


def test_read_runs_separate_specs(tmp_path):
    whole = write_spec(tmp_path / "whole")
    specs = []
    for bench in ("sense", "enable", "mismatch"):
        spec = tmp_path / f"sim.{bench}" / "spec"
        spec.mkdir(parents=True)
        (whole / bench).rename(spec / bench)
        specs.append(spec)
    read = plots.read_runs(specs, CONSTANTS)
    assert read["startup.png"][0] == specs[1] / "enable" / "typical_temp_37"


def test_read_runs_bench_twice(tmp_path):
    first = write_spec(tmp_path / "first")
    second = tmp_path / "second"
    write_sense(second / "sense")
    with pytest.raises(FigureError, match="more than one run"):
        plots.read_runs([first, second], CONSTANTS)


def test_read_runs_missing_bench(tmp_path):
    spec = write_spec(tmp_path / "spec")
    shutil.rmtree(spec / "mismatch")
    with pytest.raises(FigureError, match="no folder for bench mismatch"):
        plots.read_runs([spec], CONSTANTS)


def test_read_runs_missing_spec(tmp_path):
    with pytest.raises(FigureError, match="missing"):
        plots.read_runs([tmp_path / "spec"], CONSTANTS)


# command line

def run(*arguments):
    done = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=60
    )
    return done.returncode, done.stdout, done.stderr


def test_command_missing_spec(tmp_path):
    status, out, error = run(tmp_path / "spec", "--images", tmp_path / "img")
    assert status == 1
    assert out == ""
    assert error.startswith("error: spec folder") and "missing" in error
    assert not (tmp_path / "img").exists()


def test_command_garbled_file(tmp_path):
    spec = write_spec(tmp_path / "spec")
    shutil.copy(PLOT_CASES / "sense_cut.dat", spec / "sense" / "fast_hot" / "sense.dat")
    status, out, error = run(spec, "--images", tmp_path / "img")
    assert status == 1
    assert out == ""
    assert "sense.dat line 5 holds a cell that is not a number" in error
    assert not (tmp_path / "img").exists()


def test_command_no_spec():
    status, _, error = run()
    assert status != 0
    assert "SPEC" in error


def test_fitted_line_known_answer_and_sign():
    temperature = np.arange(0.0, 71.0, 5.0)
    slope, intercept = plots.fitted_line(temperature, 98.0e-3 + 0.373e-3 * temperature)
    assert slope == pytest.approx(0.373e-3, rel=1e-9)
    assert intercept == pytest.approx(98.0e-3, rel=1e-9)
    slope, _ = plots.fitted_line(temperature, 124.1e-3 - 0.373e-3 * temperature)
    assert slope == pytest.approx(-0.373e-3, rel=1e-9)
