import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import figures  # noqa: E402

FigureError = figures.FigureError

SENSE_CORNERS = ("typical", "slow_cold", "fast_hot")
STARTUP_RUN = "typical_temp_37"
STARTUP_SEQUENCE = 1
STARTUP_BEFORE = 10e-6
STARTUP_AFTER = figures.RECORD_AFTER_START
SAMPLE_FOLDER = re.compile(r"typical_sample_(\d+)")
LEAST_SAMPLES = 2
TEMP_LINE = re.compile(r"\.temp\s+(\S+)\s*", re.IGNORECASE)
SIZE_INCHES = (6.4, 4.0)
DPI = 100


def bench_folder(specs, bench):
    """The one folder named bench among the spec folders of one or more runs."""
    for spec in specs:
        if not Path(spec).is_dir():
            raise FigureError(f"spec folder {spec} is missing")
    found = [Path(spec) / bench for spec in specs if (Path(spec) / bench).is_dir()]
    if not found:
        raise FigureError(f"no folder for bench {bench} in {', '.join(map(str, specs))}")
    if len(found) > 1:
        raise FigureError(f"bench {bench} has folders in more than one run: {', '.join(map(str, found))}")
    return found[0]


def run_folder(bench, run):
    folder = Path(bench) / run
    if not folder.is_dir():
        raise FigureError(f"run folder {folder} is missing")
    return folder


def scale_named(table, name):
    if table.names[0] != name:
        raise FigureError(f"{table.name} starts with column {table.names[0]}, not {name}")


def run_temperature(folder):
    deck = Path(folder) / "run.sp"
    if not deck.is_file():
        raise FigureError(f"deck {deck} is missing")
    found = [match.group(1) for match in map(TEMP_LINE.fullmatch, deck.read_text().splitlines()) if match]
    if len(found) != 1:
        raise FigureError(f"{deck} has {len(found)} .temp lines, not one")
    return figures.spice_number(found[0])


def residual_c(temperature, vout, slope):
    """Distance of each point from the best-fit line, in C."""
    # the row's own guards on the sweep
    figures.nonlinearity_c(temperature, vout, slope)
    line = np.polyval(np.polyfit(temperature, vout, 1), temperature)
    return (vout - line) / slope


def fitted_line(temperature, vout):
    """Slope in V/C and the intercept at 0 C of the best-fit line."""
    slope, intercept = np.polyfit(temperature, vout, 1)
    return float(slope), float(intercept)


def read_sense(bench, constants):
    curves = {}
    for corner in SENSE_CORNERS:
        table = figures.Table(run_folder(bench, corner) / "sense.dat")
        scale_named(table, "temp-sweep")
        figures.check_started(table)
        order = np.argsort(table.scale, kind="stable")
        temperature, vout = table.scale[order], table["vout"][order]
        curves[corner] = (temperature, vout, residual_c(temperature, vout, constants["slope"]))
    return curves


def startup_window(table):
    """Time from the en edge of the sequence, its output and en, over the plotted window."""
    scale_named(table, "time")
    time = figures.forward_time(table)
    supply = table[f"supply{STARTUP_SEQUENCE}"]
    enable = table[f"en{STARTUP_SEQUENCE}"]
    out = table[f"out{STARTUP_SEQUENCE}"]
    edge = figures.rising_crossing(time, enable, supply[-1] / 2, -1)
    if edge is None:
        raise FigureError(f"{table.name}: en{STARTUP_SEQUENCE} never rises")
    if edge - time[0] < STARTUP_BEFORE or time[-1] - edge < STARTUP_AFTER - figures.TIME_TOLERANCE:
        raise FigureError(
            f"{table.name}: the record runs from {(time[0] - edge) * 1e6:.4g} to {(time[-1] - edge) * 1e6:.4g} us "
            f"about the en{STARTUP_SEQUENCE} edge, not {-STARTUP_BEFORE * 1e6:g} to {STARTUP_AFTER * 1e6:g} us"
        )
    inside = (time >= edge - STARTUP_BEFORE) & (time <= edge + STARTUP_AFTER)
    return time[inside] - edge, out[inside], enable[inside]


def read_startup(bench):
    folder = run_folder(bench, STARTUP_RUN)
    return startup_window(figures.Table(folder / "enable.dat")), run_temperature(folder)


def sample_folders(bench):
    numbered = {}
    for folder in Path(bench).iterdir():
        match = SAMPLE_FOLDER.fullmatch(folder.name)
        if match and folder.is_dir():
            numbered[int(match.group(1))] = folder
    if len(numbered) < LEAST_SAMPLES:
        raise FigureError(f"{bench} holds {len(numbered)} sample folders, fewer than {LEAST_SAMPLES}")
    # a gap means a sample that ran and was lost
    missing = sorted(set(range(1, max(numbered) + 1)) - set(numbered))
    if missing:
        raise FigureError(f"{bench} lacks the folders of samples {', '.join(map(str, missing))}")
    return [numbered[number] for number in sorted(numbered)]


def sample_error_c(folder, constants):
    """Sensed minus true temperature of one mismatch sample."""
    output = figures.figures("mismatch", folder, constants)["output_c"]
    return output - (run_temperature(folder) + figures.KELVIN)


def read_mismatch(bench, constants):
    return np.array([sample_error_c(folder, constants) for folder in sample_folders(bench)])


def read_runs(specs, constants):
    """Every plot's data and the folder that it came from, or an error before any plot is drawn."""
    sense = bench_folder(specs, "sense")
    enable = bench_folder(specs, "enable")
    mismatch = bench_folder(specs, "mismatch")
    curves = read_sense(sense, constants)
    errors = read_mismatch(mismatch, constants)
    return {
        "output_temperature.png": (sense, len(curves), curves),
        "nonlinearity.png": (sense, len(curves), curves),
        "startup.png": (enable / STARTUP_RUN, 1, read_startup(enable)),
        "mismatch.png": (mismatch, len(errors), errors),
    }


def draw_output(plt, curves):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, (temperature, vout, _) in curves.items():
        axes.plot(temperature, vout * 1e3, marker=".", label=corner)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title("Differential output against temperature")
    axes.grid(True, alpha=0.3)
    axes.legend()
    return figure


def draw_nonlinearity(plt, curves):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    for corner, (temperature, _, residual) in curves.items():
        axes.plot(temperature, residual, marker=".", label=corner)
    axes.axhline(0.0, color="black", linewidth=0.6)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("residual from the best-fit line (C)")
    axes.set_title("Nonlinearity")
    axes.grid(True, alpha=0.3)
    axes.legend()
    return figure


def draw_startup(plt, startup):
    (time, out, enable), temperature = startup
    figure, (upper, lower) = plt.subplots(
        2, 1, sharex=True, figsize=SIZE_INCHES, gridspec_kw={"height_ratios": [1, 3]}
    )
    upper.plot(time * 1e6, enable, color="tab:orange")
    upper.set_ylabel("en (V)")
    upper.set_title(f"Start-up at typical and {temperature:g} C, sequence {STARTUP_SEQUENCE}")
    lower.plot(time * 1e6, out * 1e3)
    lower.set_xlabel("time from the en edge (us)")
    lower.set_ylabel("outp - outn (mV)")
    for axes in (upper, lower):
        axes.grid(True, alpha=0.3)
    return figure


def draw_mismatch(plt, errors):
    figure, axes = plt.subplots(figsize=SIZE_INCHES)
    axes.hist(errors, bins="auto", edgecolor="black", linewidth=0.5)
    axes.set_xlabel("sensed minus true temperature (C)")
    axes.set_ylabel("samples")
    axes.set_title(f"Output error over {len(errors)} mismatch samples at typical")
    axes.grid(True, axis="y", alpha=0.3)
    return figure


DRAW = {
    "output_temperature.png": draw_output,
    "nonlinearity.png": draw_nonlinearity,
    "startup.png": draw_startup,
    "mismatch.png": draw_mismatch,
}


def draw(plots, images):
    try:
        import matplotlib
    except ImportError:
        raise FigureError(f"{sys.executable} has no matplotlib") from None
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    images.mkdir(parents=True, exist_ok=True)
    for name, (_, _, data) in plots.items():
        figure = DRAW[name](plt, data)
        figure.tight_layout()
        figure.savefig(images / name, dpi=DPI)
        plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py", description="Draw the datasheet plots from sign-off runs.")
    parser.add_argument("specs", nargs="+", type=Path, metavar="SPEC",
                        help="the spec folder of a signoff run, or those of several signoff sim runs")
    parser.add_argument("--images", type=Path, default=ROOT / "doc" / "img", help="where the PNG files go")
    arguments = parser.parse_args(argv[1:])
    try:
        plots = read_runs(arguments.specs, figures.read_constants())
        draw(plots, arguments.images)
    except FigureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, (folder, runs, _) in plots.items():
        print(f"{arguments.images / name}: read {folder}, {runs} {'run' if runs == 1 else 'runs'}")
    for corner, (temperature, vout, residual) in plots["output_temperature.png"][2].items():
        slope, intercept = fitted_line(temperature, vout)
        print(f"fitted line at {corner}: {slope * 1e6:.2f} uV/C, {intercept * 1e3:.3f} mV at 0 C, "
              f"largest residual {np.max(np.abs(residual)):.3f} C")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
