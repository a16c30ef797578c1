import argparse
import math
import sys
from pathlib import Path

import numpy as np

from figures import FigureError, Table, check_started, read_constants, rising_frequency

DECADES = (0.1, 1.0, 10.0, 100.0, 1e3, 1e4, 1e5)
BAND = (1.0, 1e3)
LOG_LINES = 5


def density_at(frequency, density, at):
    """Density at one frequency, interpolated on log frequency and log density."""
    if at < frequency[0] * (1 - 1e-6) or at > frequency[-1] * (1 + 1e-6):
        raise FigureError(f"the sweep covers {frequency[0]:.6g} to {frequency[-1]:.6g} Hz, not {at:g} Hz")
    return float(np.exp(np.interp(math.log(at), np.log(frequency), np.log(density))))


def integrated(frequency, density, low, high):
    """Noise in V rms from low to high, with the power density a power law between points."""
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    power = np.array([density_at(frequency, density, f) for f in points]) ** 2
    total = 0.0
    for f1, f2, p1, p2 in zip(points[:-1], points[1:], power[:-1], power[1:]):
        ratio = f2 / f1
        exponent = math.log(p2 / p1) / math.log(ratio) + 1
        if abs(exponent) < 1e-9:
            total += p1 * f1 * math.log(ratio)
        else:
            total += p1 * f1 * (ratio**exponent - 1) / exponent
    return math.sqrt(total)


def spectrum(table, constants):
    frequency = rising_frequency(table)
    density = table["density"]
    if np.any(density <= 0):
        raise FigureError(f"{table.name} has a noise density that is not positive")
    check_started(table)
    densities = [(at, density_at(frequency, density, at)) for at in DECADES]
    total = integrated(frequency, density, *BAND)
    return densities, total, total / constants["slope"]


def table_lines(densities, total, total_c, slope):
    lines = ["Frequency (Hz)  Density (nV/sqrt(Hz))"]
    lines += [f"{at:<14g}  {value * 1e9:.4g}" for at, value in densities]
    lines.append("")
    lines.append(
        f"Integrated over {BAND[0]:g} Hz to {BAND[1]:g} Hz: {total * 1e6:.4g} uV rms, "
        f"{total_c:.4g} C rms at {slope * 1e3:.4g} mV/C"
    )
    return lines


def log_tail(path):
    path = Path(path)
    if not path.is_file():
        return [f"  (no log at {path})"]
    return ["  " + line for line in path.read_text(errors="replace").splitlines()[-LOG_LINES:]]


def views(path):
    """The simulation's own line naming the views that it ran, if it printed one."""
    path = Path(path)
    if not path.is_file():
        return []
    return [line.strip() for line in path.read_text(errors="replace").splitlines() if line.startswith("Not a sign-off.")]


def record(arguments):
    head = [
        "Output noise of outp - outn at the typical corner, trim code 1000",
        "Written by make noise-spectrum through benches/noise_spectrum.py, from",
        f"  {arguments.command}",
        f"on commit {arguments.commit}.",
    ]
    head += views(arguments.log) + [""]
    if arguments.status != 0:
        return 1, head + [f"FAILED: the simulation exited with status {arguments.status}, ending"] + log_tail(arguments.log)
    try:
        constants = read_constants()
        densities, total, total_c = spectrum(Table(arguments.data), constants)
    except FigureError as error:
        return 1, head + [f"FAILED: {error}"]
    # write any other failure into the record too, since the record stands in for the run
    except Exception as error:
        return 1, head + [f"FAILED: {type(error).__name__}: {error}"]
    return 0, head + table_lines(densities, total, total_c, constants["slope"])


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--status", type=int, required=True)
    parser.add_argument("--log", required=True)
    parser.add_argument("data")
    parser.add_argument("record")
    arguments = parser.parse_args(argv)
    status, lines = record(arguments)
    text = "\n".join(lines) + "\n"
    Path(arguments.record).write_text(text)
    sys.stdout.write(text)
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
