import math
import os
import queue
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
ROOT = BENCHES.parent
sys.path.insert(0, str(ROOT / "model"))
from characterise import command_files, write_deck  # noqa: E402
from figures import FigureError, Table, check_started, read_constants  # noqa: E402

DECK = BENCHES / "trim.sp"
LINE_NAMES = ("line_slope", "line_intercept")
CODES = 16
NOMINAL_CODE = 8
CODE_BITS = 4
TRIM_TEMPERATURE = 37.0
TRIM_SUPPLY = 1.2
END_SUPPLIES = (1.08, 1.32)
# 0 to 70 C in 5 C steps at the trim supply, and 30 to 45 C in 1 C steps at the supply's ends,
# which reach 37 C in the one sweep, since every sweep starts with an operating point of its own
FULL_SWEEP = (0.0, 70.0, 5.0)
END_SWEEP = (30.0, 45.0, 1.0)
SKIN_WINDOW = (30.0, 45.0)
FULL_WINDOW = (0.0, 70.0)
GOAL_C = 0.1
TEMPERATURE_TOLERANCE = 1e-6
# One operating point of the extracted macro takes 10 to 15 s on one thread, most of it in
# gmin stepping, and a sweep about 2.5 s a point after its first. One sample's gmin stepping
# ran past 600 s at 1.32 V and 37 C, so a sweep that runs past its bound, or fails, gives way
# to a transient from rest at each point, about 25 s a point.
SWEEP_TIMEOUT = 120
POINT_TIMEOUT = 15
TRANSIENT_TIMEOUT = 300
LOAD_TIMEOUT = 60
TRANSIENT_OPERATING_POINT = "optran 0 0 0 50n 40u 0"
MARKER = "trim_analysis_done"
DATA = "point.dat"
RESULT = "trim.txt"
FAILURE = "trim_failed.txt"
POINTS = "trim_points.txt"
POINTS_HEADER = "supply_v temperature_c code output_v"
# ngspice goes on after a failed analysis, so its printout is searched for these
FAILURE_WORDS = ("error", "aborted", "timestep too small", "could not be simulated")
# the figures of one sample, in the order printed
FIGURES = ("code", "in_range", "untrimmed_error_c", "code_error_c", "code_step_c", "correction_pct",
           "skin_error_c", "full_error_c", "skin_error_1v08_c", "skin_error_1v32_c",
           "straight_part_c", "curvature_part_c", "fallbacks")
ERROR_FIGURES = ("skin_error_c", "full_error_c", "skin_error_1v08_c", "skin_error_1v32_c")
SUMMARY_FIGURES = ("untrimmed_error_c", "code_error_c", "correction_pct") + ERROR_FIGURES
RUNS = "runs.txt"


class TrimError(FigureError):
    pass


def typical_line():
    """Slope and intercept at 0 C of the typical fitted line in constants.inc."""
    constants = read_constants(names=LINE_NAMES)
    return constants["line_slope"], constants["line_intercept"]


def target_output(line):
    slope, intercept = line
    return slope * TRIM_TEMPERATURE + intercept


def reading_c(output, line):
    slope, intercept = line
    return (np.asarray(output, dtype=float) - intercept) / slope


def check_rising(outputs):
    codes = sorted(outputs)
    for lower, upper in zip(codes, codes[1:]):
        if not outputs[upper] > outputs[lower]:
            raise TrimError(f"the output falls from code {lower} ({outputs[lower]:.6g} V) to code {upper} "
                            f"({outputs[upper]:.6g} V), so the search cannot bisect it")


class Search:
    def __init__(self, code, outputs, step, in_range):
        self.code = code
        self.outputs = outputs
        self.step = step
        self.in_range = in_range


def search_code(read, target, codes=CODES):
    """The code whose output lies nearest target, by bisection on an output that rises with the code.

    read(code) gives the output at a code and is called once for each code that the search visits.
    """
    if codes < 2:
        raise TrimError("a search needs two or more codes")
    outputs = {}

    def output(code):
        if code not in outputs:
            value = float(read(code))
            if not math.isfinite(value):
                raise TrimError(f"code {code} reads {value}")
            outputs[code] = value
        return outputs[code]

    # low ends at the first code that reads at or above the target, or at codes if none does
    low, high = 0, codes
    while low < high:
        middle = (low + high) // 2
        if output(middle) >= target:
            high = middle
        else:
            low = middle + 1
    candidates = [code for code in (low - 1, low) if 0 <= code < codes]
    best = min(candidates, key=lambda code: (abs(output(code) - target), code))
    neighbour = best - 1 if best - 1 in outputs or best + 1 == codes else best + 1
    output(neighbour)
    check_rising(outputs)
    step = abs(outputs[neighbour] - outputs[best])
    return Search(best, dict(sorted(outputs.items())), step, abs(outputs[best] - target) <= step)


def read_code_table(path):
    """The outputs by code at the trim point from a table of points, as the bench writes it."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"table {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != POINTS_HEADER.split():
        raise TrimError(f"{path.name} does not start with the header {POINTS_HEADER!r}")
    outputs = {}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            supply, temperature, code, output = float(words[0]), float(words[1]), int(words[2]), float(words[3])
        except (ValueError, IndexError):
            raise TrimError(f"{path.name} line {number} is not supply, temperature, code and output") from None
        if len(words) != 4 or not math.isfinite(output):
            raise TrimError(f"{path.name} line {number} is not supply, temperature, code and output")
        if abs(supply - TRIM_SUPPLY) > 1e-9 or abs(temperature - TRIM_TEMPERATURE) > TEMPERATURE_TOLERANCE:
            continue
        code_bits(code)
        if code in outputs and outputs[code] != output:
            raise TrimError(f"{path.name} gives code {code} two outputs at the trim point")
        outputs[code] = output
    if not outputs:
        raise TrimError(f"{path.name} has no point at {TRIM_SUPPLY:g} V and {TRIM_TEMPERATURE:g} C")
    return outputs


def code_bits(code):
    if not 0 <= code < CODES:
        raise TrimError(f"code {code} is outside 0 to {CODES - 1}")
    return [(code >> bit) & 1 for bit in range(CODE_BITS)]


def largest_error(temperature, error, window):
    """The error of largest magnitude inside window, with its sign."""
    temperature = np.asarray(temperature, dtype=float)
    error = np.asarray(error, dtype=float)
    low, high = window
    if temperature.min() > low + TEMPERATURE_TOLERANCE or temperature.max() < high - TEMPERATURE_TOLERANCE:
        raise TrimError(f"the readings cover {temperature.min():g} to {temperature.max():g} C, "
                        f"not {low:g} to {high:g} C")
    inside = (temperature >= low - TEMPERATURE_TOLERANCE) & (temperature <= high + TEMPERATURE_TOLERANCE)
    chosen = error[inside]
    return float(chosen[np.argmax(np.abs(chosen))]), float(temperature[inside][np.argmax(np.abs(chosen))])


def split_error(temperature, error, at):
    """The error at temperature at, parted into a straight line and a parabola through 37 C."""
    offset = np.asarray(temperature, dtype=float) - TRIM_TEMPERATURE
    if len(np.unique(offset)) < 3:
        raise TrimError("the error needs three or more temperatures to part into a line and a bend")
    (straight, bend), *_ = np.linalg.lstsq(np.column_stack([offset, offset ** 2]), np.asarray(error, dtype=float),
                                           rcond=None)
    return float(straight * (at - TRIM_TEMPERATURE)), float(bend * (at - TRIM_TEMPERATURE) ** 2)


def readings_at(temperature, output, extra_temperature, extra_output):
    """The readings of a sweep with one more point, in rising temperature."""
    temperature = np.append(np.asarray(temperature, dtype=float), extra_temperature)
    output = np.append(np.asarray(output, dtype=float), extra_output)
    order = np.argsort(temperature)
    if np.any(np.diff(temperature[order]) < TEMPERATURE_TOLERANCE):
        raise TrimError("two readings share a temperature")
    return temperature[order], output[order]


def sample_figures(search, readings, line):
    """The figures of one trimmed sample.

    readings maps each supply to its temperatures and outputs at the chosen code, and those of
    the trim supply include the trim temperature.
    """
    slope = line[0]
    if NOMINAL_CODE not in search.outputs:
        raise TrimError(f"the search did not read code {NOMINAL_CODE}")
    for supply in (TRIM_SUPPLY,) + END_SUPPLIES:
        if supply not in readings:
            raise TrimError(f"no readings at {supply:g} V")
    correction = target_output(line) / search.outputs[search.code]
    errors = {supply: (temperature, reading_c(correction * np.asarray(output), line) - temperature)
              for supply, (temperature, output) in readings.items()}
    skin, skin_at = largest_error(*errors[TRIM_SUPPLY], SKIN_WINDOW)
    straight, curvature = split_error(*errors[TRIM_SUPPLY], skin_at)
    return {
        "code": search.code,
        "in_range": int(search.in_range),
        "untrimmed_error_c": float(reading_c(search.outputs[NOMINAL_CODE], line)) - TRIM_TEMPERATURE,
        "code_error_c": float(reading_c(search.outputs[search.code], line)) - TRIM_TEMPERATURE,
        "code_step_c": search.step / slope,
        "correction_pct": 100 * (correction - 1),
        "skin_error_c": skin,
        "full_error_c": largest_error(*errors[TRIM_SUPPLY], FULL_WINDOW)[0],
        "skin_error_1v08_c": largest_error(*errors[END_SUPPLIES[0]], SKIN_WINDOW)[0],
        "skin_error_1v32_c": largest_error(*errors[END_SUPPLIES[1]], SKIN_WINDOW)[0],
        "straight_part_c": straight,
        "curvature_part_c": curvature,
    }


def format_figures(figures):
    lines = []
    for name in FIGURES:
        value = figures[name]
        lines.append(f"{name} = {value:d}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return lines


def read_figures(path):
    """The figures of one sample from the file that the bench wrote."""
    path = Path(path)
    if not path.is_file():
        raise TrimError(f"result file {path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3 or words[1] != "=" or words[0] not in FIGURES:
            raise TrimError(f"{path.name} line {number} is not a figure: {line!r}")
        if words[0] in found:
            raise TrimError(f"{path.name} gives {words[0]} twice")
        try:
            value = float(words[2])
        except ValueError:
            raise TrimError(f"{path.name} line {number}: {words[2]!r} is not a number") from None
        if not math.isfinite(value):
            raise TrimError(f"{path.name} line {number}: {words[0]} is {value}")
        found[words[0]] = value
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise TrimError(f"{path.name} gives no {', '.join(missing)}")
    return found


class Session:
    """One ngspice in pipe mode, holding one sample's mismatch from analysis to analysis.

    A new ngspice on the same deck and seed draws the same mismatch, so a stalled analysis is
    ended by starting ngspice again, with the code and supply set as before.
    """

    def __init__(self, deck, folder, log):
        self.deck = Path(deck)
        self.folder = Path(folder)
        self.log = log
        self.process = None
        self.stalled = False
        self.code = NOMINAL_CODE
        self.supply = TRIM_SUPPLY
        self.fallbacks = 0
        self.start()

    def start(self):
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", self.deck.name], cwd=self.folder,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        self.lines = queue.Queue()
        threading.Thread(target=self.read_output, args=(self.process, self.lines), daemon=True).start()
        self.command(["set noaskquit", "set wr_singlescale", "set wr_vecnames",
                      "save v(outp) v(outn) v(xdut.load_gate) i(vsupply)"], LOAD_TIMEOUT, check=False)
        self.set_code(self.code)
        self.set_supply(self.supply)

    @staticmethod
    def read_output(process, lines):
        for line in process.stdout:
            lines.put(line)
        lines.put(None)

    def command(self, commands, timeout, check=True, label=None):
        label = label or commands[0]
        text = "\n".join(commands + [f"echo {MARKER}"]) + "\n"
        self.log.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise TrimError("ngspice ended before its commands") from None
        deadline = time.monotonic() + timeout
        printed = []
        while True:
            try:
                line = self.lines.get(timeout=max(deadline - time.monotonic(), 0.001))
            except queue.Empty:
                self.stalled = True
                raise TrimError(f"ngspice ran past {timeout:g} s on {label!r}") from None
            if line is None:
                raise TrimError(f"ngspice ended during {label!r}")
            self.log.write(line)
            if line.strip() == MARKER:
                break
            printed.append(line)
        self.log.flush()
        if check:
            check_printout(printed, label)
        return printed

    def run_analysis(self, analysis, timeout):
        """The output table of one analysis, with both guards checked."""
        data = self.folder / DATA
        if data.exists():
            data.unlink()
        self.command(["destroy all"] + analysis + ["let vout = v(outp) - v(outn)", "let supply_current = -i(vsupply)",
                                                   "let load_drop = v(xdut.load_gate) - (v(outp) + v(outn)) / 2",
                                                   f"wrdata {DATA} vout supply_current load_drop"], timeout,
                     label=" ".join(analysis))
        table = Table(data)
        check_started(table)
        return table

    def analysis(self, first, last, step, timeout):
        """Outputs at temperatures from first to last by one DC sweep."""
        table = self.run_analysis([f"dc temp {first:g} {last:g} {step:g}"], timeout)
        temperature = sweep_temperatures(first, last, step)
        if len(table) != len(temperature) or np.max(np.abs(table.scale - temperature)) > TEMPERATURE_TOLERANCE:
            raise TrimError(f"the sweep from {first:g} to {last:g} C gave {len(table)} points")
        return table["vout"]

    def transient_point(self, temperature):
        """The output at one temperature, its operating point by a transient from rest."""
        table = self.run_analysis([f"option temp={temperature:g}", "op"], TRANSIENT_TIMEOUT)
        if len(table) != 1:
            raise TrimError(f"the operating point at {temperature:g} C gave {len(table)} rows")
        return table["vout"][0]

    def sweep(self, first, last, step):
        """A sweep from the nodesets, or where that fails, each point by a transient from rest.

        A DC sweep whose first point comes by a transient ran past 300 s, so each point of the
        second way is an op at its own temperature.
        """
        temperature = sweep_temperatures(first, last, step)
        try:
            return temperature, self.analysis(first, last, step, SWEEP_TIMEOUT + POINT_TIMEOUT * len(temperature))
        except FigureError as error:
            self.log.write(f"* fallback to a transient from rest at each point: {error}\n")
            self.fallbacks += 1
        self.restart()
        self.command([TRANSIENT_OPERATING_POINT], LOAD_TIMEOUT)
        outputs = [self.transient_point(value) for value in temperature]
        self.restart()
        return temperature, np.array(outputs)

    def set_code(self, code):
        bits = code_bits(code)
        self.command([f"alter ecode{bit} gain={value}" for bit, value in enumerate(bits)], LOAD_TIMEOUT)
        self.code = code

    def set_supply(self, supply):
        self.command([f"alter vsupply dc={supply:g}"], LOAD_TIMEOUT)
        self.supply = supply

    def restart(self):
        self.close()
        self.start()

    def close(self):
        if self.process is None or self.process.poll() is not None:
            return
        if self.stalled:
            self.process.kill()
            self.process.wait()
            self.stalled = False
            return
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.flush()
            self.process.wait(timeout=LOAD_TIMEOUT)
        except (BrokenPipeError, subprocess.TimeoutExpired):
            self.process.kill()
            self.process.wait()


def sweep_temperatures(first, last, step):
    return np.arange(first, last + step / 2, step)


def check_printout(printed, label):
    failures = [line.strip() for line in printed if any(word in line.lower() for word in FAILURE_WORDS)]
    if failures:
        raise TrimError(f"ngspice failed on {label!r}: {failures[0]}")


def run_sample(session, line, points):
    def read(code):
        session.set_code(code)
        output = session.sweep(TRIM_TEMPERATURE, TRIM_TEMPERATURE, 1.0)[1][0]
        points.append(f"{TRIM_SUPPLY:g} {TRIM_TEMPERATURE:g} {code} {output:.9e}")
        return output

    session.set_supply(TRIM_SUPPLY)
    search = search_code(read, target_output(line))
    session.set_code(search.code)
    readings = {TRIM_SUPPLY: readings_at(*session.sweep(*FULL_SWEEP), TRIM_TEMPERATURE,
                                         search.outputs[search.code])}
    for supply in END_SUPPLIES:
        session.set_supply(supply)
        readings[supply] = session.sweep(*END_SWEEP)
    for supply, (temperature, output) in readings.items():
        points += [f"{supply:g} {value:g} {search.code} {reading:.9e}" for value, reading in zip(temperature, output)]
    figures = sample_figures(search, readings, line)
    figures["fallbacks"] = session.fallbacks
    return figures


def bench(environ):
    folder, header, netlist = command_files(environ)
    line = typical_line()
    deck = write_deck(DECK, folder, header, netlist)
    points = [POINTS_HEADER]
    with (folder / "session.log").open("w") as log:
        session = Session(deck, folder, log)
        try:
            figures = run_sample(session, line, points)
        finally:
            (folder / POINTS).write_text("\n".join(points) + "\n")
            session.close()
    text = format_figures(figures)
    (folder / RESULT).write_text("\n".join(text) + "\n")
    return text


def read_samples(run):
    """Each sample of one run of the bench, as its name, its figures or None, and its failure or None."""
    folder = Path(run) / "spec" / "trim"
    if not folder.is_dir():
        raise TrimError(f"run folder {folder} is missing")
    samples = []
    for sample in sorted(path for path in folder.iterdir() if path.is_dir()):
        if (sample / RESULT).is_file():
            figures = read_figures(sample / RESULT)
            figures["search_points"] = len(read_code_table(sample / POINTS))
            samples.append((sample.name, figures, None))
        elif (sample / FAILURE).is_file():
            samples.append((sample.name, None, (sample / FAILURE).read_text().strip() or "an empty failure"))
        else:
            samples.append((sample.name, None, "no result, so the run was stopped before the bench ended"))
    if not samples:
        raise TrimError(f"{folder} holds no samples")
    return samples


def statistics(figures):
    """Mean, sigma, largest magnitude and the share within the goal of each summary figure."""
    if len(figures) < 2:
        raise TrimError(f"statistics need two or more samples, not {len(figures)}")
    rows = {}
    for name in SUMMARY_FIGURES:
        values = np.array([sample[name] for sample in figures], dtype=float)
        share = float(np.mean(np.abs(values) <= GOAL_C)) if name in ERROR_FIGURES else None
        rows[name] = (float(np.mean(values)), float(np.std(values, ddof=1)), float(np.max(np.abs(values))), share)
    return rows


def statistics_lines(figures):
    count = len(figures)
    lines = [f"{'Figure':<18}  {'Mean':>8}  {'Sigma':>16}  {'Largest':>8}  {'Within 0.1 C':>16}"]
    for name, (mean, sigma, largest, share) in statistics(figures).items():
        spread = f"{sigma:.4f} +- {sigma / math.sqrt(2 * (count - 1)):.4f}"
        within = "" if share is None else f"{100 * share:.1f} +- {100 * math.sqrt(share * (1 - share) / count):.1f} %"
        lines.append(f"{name:<18}  {mean:>8.4f}  {spread:>16}  {largest:>8.4f}  {within:>16}")
    codes = [int(sample["code"]) for sample in figures]
    outside = sum(1 for sample in figures if not sample["in_range"])
    lines.append(f"codes {min(codes)} to {max(codes)}, {outside} of {count} samples with no code within a step")
    if all("search_points" in sample for sample in figures):
        points = [sample["search_points"] for sample in figures]
        fallbacks = int(sum(sample["fallbacks"] for sample in figures))
        lines.append(f"{min(points)} to {max(points)} operating points a search, {np.mean(points):.2f} on average, "
                     f"{fallbacks} sweeps by a transient from rest at each point")
    return lines


def sample_lines(samples):
    names = ("code", "untrimmed_error_c", "correction_pct") + ERROR_FIGURES + ("straight_part_c", "curvature_part_c")
    lines = ["sample " + " ".join(names)]
    for name, figures, failure in samples:
        if figures is None:
            lines.append(f"{name} FAILED: {failure}")
        else:
            lines.append(" ".join([name, f"{int(figures['code'])}"] + [f"{figures[key]:.4f}" for key in names[1:]]))
    return lines


def miss_lines(samples):
    """The samples that miss the goal over 30 to 45 C at the trim supply, and the larger part of the miss."""
    lines = []
    for name, figures, _ in samples:
        if figures is None or abs(figures["skin_error_c"]) <= GOAL_C:
            continue
        straight, bend = figures["straight_part_c"], figures["curvature_part_c"]
        part = "straight" if abs(straight) >= abs(bend) else "curvature"
        lines.append(f"{name} error {figures['skin_error_c']:.4f} C, {abs(figures['skin_error_c']) - GOAL_C:.4f} C "
                     f"over, straight part {straight:.4f} C, curvature part {bend:.4f} C, mostly {part}, "
                     f"code {int(figures['code'])}, correction {figures['correction_pct']:.3f} %")
    return lines or ["none"]


def miss_summary(figures):
    """How many samples miss the goal over 30 to 45 C at the trim supply, by how much, and by which part."""
    misses = [sample for sample in figures if abs(sample["skin_error_c"]) > GOAL_C]
    if not misses:
        return [f"none of {len(figures)} samples misses {GOAL_C:g} C over 30 to 45 C at {TRIM_SUPPLY:g} V"]
    straight = sum(1 for sample in misses if abs(sample["straight_part_c"]) >= abs(sample["curvature_part_c"]))
    worst = max(abs(sample["skin_error_c"]) for sample in misses)
    return [f"{len(misses)} of {len(figures)} samples miss {GOAL_C:g} C over 30 to 45 C at {TRIM_SUPPLY:g} V, "
            f"by up to {worst - GOAL_C:.4f} C, {straight} mostly by the straight part and "
            f"{len(misses) - straight} by the curvature"]


def read_runs(folder):
    """The runs of make trim-search in the order run, each as corner, samples, seed, jobs, seconds and status."""
    path = Path(folder) / RUNS
    if not path.is_file():
        raise TrimError(f"run list {path} is missing")
    runs = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != 6 or not all(word.isdigit() for word in words[1:]):
            raise TrimError(f"{path.name} line {number} is not corner, samples, seed, jobs, seconds and status")
        runs.append((words[0],) + tuple(int(word) for word in words[1:]))
    if not runs:
        raise TrimError(f"{path.name} lists no runs")
    return runs


def record_lines(folder, line):
    runs = read_runs(folder)
    lines = [f"Each sample takes the code nearest {TRIM_TEMPERATURE:g} C at {TRIM_SUPPLY:g} V by bisection, then a "
             f"one-point gain correction at {TRIM_TEMPERATURE:g} C,",
             f"read with the typical fitted line of {line[0] * 1e6:.2f} uV/C and {line[1] * 1e3:.3f} mV at 0 C. "
             f"Errors are reading less true temperature,",
             f"the largest over 30 to 45 C (30, 35, 37, 40, 45 C) and 0 to 70 C (5 C steps and 37 C) at {TRIM_SUPPLY:g} V,",
             f"and over 30 to 45 C in 1 C steps at {END_SUPPLIES[0]:g} and {END_SUPPLIES[1]:g} V with the same trim. "
             f"The straight and curvature parts are a line",
             "and a parabola through 37 C fitted to the error at the trim supply, taken at the point of the 30 to 45 C figure.",
             "", "Runs"]
    corners = []
    for corner, count, seed, jobs, seconds, status in runs:
        lines.append(f"signoff sim signoff/tsense.toml trim --corner {corner} --samples {count} --seed {seed} -j {jobs}: "
                     f"{seconds} s, exit {status}")
        corners.append((corner, read_samples(Path(folder) / corner)))
    failed = 0
    for corner, samples in corners:
        good = [figures for _, figures, _ in samples if figures is not None]
        failed += len(samples) - len(good)
        lines += ["", f"{corner}: {len(good)} of {len(samples)} samples gave figures"]
        lines += statistics_lines(good) + miss_summary(good) if len(good) >= 2 else ["too few samples for statistics"]
        lines += ["", f"{corner} samples that miss {GOAL_C:g} C over 30 to 45 C at {TRIM_SUPPLY:g} V"] + miss_lines(samples)
    for corner, samples in corners:
        lines += ["", f"{corner} samples"] + sample_lines(samples)
    return lines, failed


def record(argv):
    if len(argv) != 3 or argv[0].startswith("-"):
        raise TrimError("usage: trim.py record COMMIT RECORD FOLDER")
    commit, destination, folder = argv
    line = typical_line()
    title = [f"Trim search on the transistors, one mismatch sample a run of the macro with both blocks extracted",
             "Written by make trim-search", f"on commit {commit}.", ""]
    try:
        lines, failed = record_lines(folder, line)
    except FigureError as error:
        Path(destination).write_text("\n".join(title + [f"FAILED: {error}"]) + "\n")
        raise
    Path(destination).write_text("\n".join(title + lines) + "\n")
    print(f"{failed} samples failed, record in {destination}")
    return 1 if failed else 0


def fail(message, environ):
    """Print the failure, and leave it in the run folder for the record."""
    print(f"error: {message}")
    folder = environ.get("SIGNOFF_DIR")
    if folder and Path(folder).is_dir():
        (Path(folder) / FAILURE).write_text(message + "\n")
    return 1


def main(argv, environ):
    try:
        if len(argv) > 1 and argv[1] == "record":
            return record(argv[2:])
        if len(argv) != 1:
            raise TrimError("usage: trim.py, run by signoff as a command bench, or trim.py record")
        lines = bench(environ)
    except FigureError as error:
        return fail(str(error), environ)
    except Exception as error:
        return fail(f"{type(error).__name__}: {error}", environ)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv, os.environ))
