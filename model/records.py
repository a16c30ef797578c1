import argparse
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from characterise import NOMINAL_CODE, ROOT, ModelError, compile_model, read_constants, sweep_lines

sys.path.insert(0, str(ROOT / "benches"))
import trim  # noqa: E402

LINEARITY_SWEEP = (0.0, 70.0, 0.5)
LINEARITY_TEMPERATURES = trim.sweep_temperatures(*LINEARITY_SWEEP)
CODES = range(16)
SAMPLES = 1000
SEED = 7007
# each group of make mismatch-budget and the model offset that stands for it
GROUP_OFFSETS = {
    "npn": "npn_area_error",
    "multiplier": "emitter_ratio_error",
    "reference": "tail_error",
    "core_mos": "pair_offset",
    "limiter": "load_gate_error",
}
# the unit offsets at which the model's sensitivity to each is taken
UNIT_OFFSETS = {
    "npn_area_error": 0.01,
    "emitter_ratio_error": 0.001,
    "tail_error": 0.01,
    "pair_offset": 1e-3,
    "load_gate_error": 10e-3,
}
TIMEOUT = 600


def read_parameter(path, name):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"parameter file {path} is missing")
    for line in path.read_text().splitlines():
        words = line.replace(";", "").split()
        if len(words) == 5 and words[:2] == ["localparam", "real"] and words[2] == name and words[3] == "=":
            try:
                return float(words[4])
            except ValueError:
                raise ModelError(f"{path.name}: {name} is not a number") from None
    raise ModelError(f"{path.name} does not set {name}")


def compile_sweep(parameters, folder):
    folder.mkdir(parents=True, exist_ok=True)
    return compile_model(Path(parameters).parent, folder / "sweep.vvp")


def read_all_codes(text, temperature, codes):
    """outp - outn indexed [code, temperature] from the sweep's printout."""
    found = {}
    for row in sweep_lines(text):
        found.setdefault(int(row[1]), []).append((row[0], row[2] - row[3]))
    table = np.empty((len(codes), len(temperature)))
    for row, code in enumerate(codes):
        points = found.get(code)
        if points is None:
            raise ModelError(f"the sweep printed no line for code {code}")
        points = np.array(points)
        if len(points) != len(temperature) or np.max(np.abs(points[:, 0] - temperature)) > 1e-6:
            raise ModelError(f"the sweep of code {code} does not cover {temperature[0]:g} to {temperature[-1]:g} C")
        table[row] = points[:, 1]
    return table


def fitted_line(temperature, output):
    slope, intercept = np.polyfit(temperature, output, 1)
    return slope, intercept


def nonlinearity_c(temperature, output, slope_nominal):
    slope, intercept = fitted_line(temperature, output)
    return float(np.max(np.abs(output - (slope * temperature + intercept))) / slope_nominal)


def group_sigmas(path):
    """Sigma in C of each group from the record of make mismatch-budget."""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"mismatch budget record {path} is missing")
    sigmas = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in GROUP_OFFSETS:
            try:
                sigmas[words[0]] = float(words[1])
            except ValueError:
                raise ModelError(f"{path.name}: the sigma of {words[0]} is not a number") from None
    missing = [group for group in GROUP_OFFSETS if group not in sigmas]
    if missing:
        raise ModelError(f"{path.name} gives no sigma for {', '.join(missing)}")
    return sigmas


def offset_sigmas(sigmas, sensitivity):
    """Sigma of each model offset that gives its group's sigma in C at the trim temperature."""
    result = {}
    for group, offset in GROUP_OFFSETS.items():
        if sensitivity[offset] == 0:
            raise ModelError(f"the model does not respond to {offset}")
        result[offset] = sigmas[group] / abs(sensitivity[offset])
    return result


def linearity(parameter_files, out):
    slope_nominal = read_constants()["slope"]
    lines = ["Corner      Code  Slope (uV/C)  Intercept at 0 C (mV)  Nonlinearity (C)"]
    worst = (0.0, "")
    for parameters in parameter_files:
        corner = Path(parameters).parent.name
        vdd = read_parameter(parameters, "reference_vdd")
        binary = compile_sweep(parameters, out / corner)
        outputs = model_outputs(binary, vdd, *LINEARITY_SWEEP)
        for code in CODES:
            slope, intercept = fitted_line(LINEARITY_TEMPERATURES, outputs[code])
            error = nonlinearity_c(LINEARITY_TEMPERATURES, outputs[code], slope_nominal)
            worst = max(worst, (error, f"{corner} code {code}"))
            lines.append(f"{corner:<10}  {code:>4}  {slope * 1e6:>12.3f}  {intercept * 1e3:>21.4f}  {error:>16.4f}")
    lines += ["", f"Largest nonlinearity: {worst[0]:.4f} C at {worst[1]}"]
    return lines


def model_outputs(binary, vdd, first, last, step, code=None, offsets=None):
    """outp - outn indexed [code, temperature] from one sweep of the model, at every code without code."""
    temperature = trim.sweep_temperatures(first, last, step)
    command = ["vvp", "-n", str(binary), f"+vdd={vdd:.6g}", f"+first_temperature={first:g}",
               f"+last_temperature={last:g}", f"+temperature_step={step:g}"]
    command.append("+all_codes" if code is None else f"+code={code:d}")
    command += [f"+{name}={value:.9e}" for name, value in (offsets or {}).items()]
    result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT)
    if result.returncode != 0:
        raise ModelError(f"vvp exited {result.returncode}: {result.stdout[-500:]}{result.stderr[-500:]}")
    return read_all_codes(result.stdout, temperature, CODES if code is None else [code])


def model_sample(binary, line, offsets):
    """The trim bench's search and figures, on the model at the bench's temperatures and supplies."""
    at_trim = model_outputs(binary, trim.TRIM_SUPPLY, trim.TRIM_TEMPERATURE, trim.TRIM_TEMPERATURE, 1.0,
                            offsets=offsets)[:, 0]
    search = trim.search_code(lambda code: at_trim[code], trim.target_output(line))
    full = model_outputs(binary, trim.TRIM_SUPPLY, *trim.FULL_SWEEP, search.code, offsets)[0]
    readings = {trim.TRIM_SUPPLY: trim.readings_at(trim.sweep_temperatures(*trim.FULL_SWEEP), full,
                                                   trim.TRIM_TEMPERATURE, at_trim[search.code])}
    for supply in trim.END_SUPPLIES:
        readings[supply] = (trim.sweep_temperatures(*trim.END_SWEEP),
                            model_outputs(binary, supply, *trim.END_SWEEP, search.code, offsets)[0])
    return trim.sample_figures(search, readings, line)


def trimmed(parameter_files, budget, out, jobs):
    """The trim bench's record on the model, with offsets sized at the first parameter file's corner."""
    constants = read_constants()
    slope = constants["slope"]
    line = trim.typical_line()
    binaries = {}
    for parameters in parameter_files:
        corner = Path(parameters).parent.name
        binaries[corner] = compile_sweep(parameters, out / corner)
    sizing = next(iter(binaries))

    # each offset's sensitivity in C at the specification's slope, as the mismatch row reads
    def at_trim(offsets):
        return model_outputs(binaries[sizing], trim.TRIM_SUPPLY, trim.TRIM_TEMPERATURE, trim.TRIM_TEMPERATURE,
                             1.0, NOMINAL_CODE, offsets)[0, 0]

    nominal = at_trim(None)
    sensitivity = {offset: (at_trim({offset: unit}) - nominal) / slope / unit for offset, unit in UNIT_OFFSETS.items()}
    budget_sigmas = group_sigmas(budget)
    sigmas = offset_sigmas(budget_sigmas, sensitivity)
    generator = np.random.default_rng(SEED)
    draws = [{name: generator.normal(0.0, sigma) for name, sigma in sigmas.items()} for _ in range(SAMPLES)]

    lines = [f"Each sample draws an offset for each device group of the mismatch budget, sized at {sizing} so that",
             f"the group alone gives its budget sigma at {trim.TRIM_TEMPERATURE:g} C at the specification's slope, "
             f"and the same draws run at every corner.",
             "The search, the gain correction, the reading and the temperatures are those of the trim bench.", "",
             "Group       Model offset          Sigma of offset  Sigma (C at 37 C)"]
    for group, offset in GROUP_OFFSETS.items():
        lines.append(f"{group:<10}  {offset:<20}  {sigmas[offset]:>15.4g}  {budget_sigmas[group]:>17.3f}")
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for corner, binary in binaries.items():
            figures = list(pool.map(lambda offsets: model_sample(binary, line, offsets), draws))
            lines += ["", f"{corner}: {SAMPLES} samples at seed {SEED}"] + trim.statistics_lines(figures)
            lines += trim.miss_summary(figures)
    return lines


def write_record(path, title, command, commit, lines):
    text = [title, f"Written by {command}", f"on commit {commit}.", ""] + lines
    Path(path).write_text("\n".join(text) + "\n")


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("record", choices=("linearity", "trimmed"))
    parser.add_argument("--command", required=True)
    parser.add_argument("--commit", required=True)
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--budget", type=Path)
    parser.add_argument("--jobs", type=int, default=1)
    parser.add_argument("destination", type=Path)
    parser.add_argument("parameters", nargs="+", type=Path)
    arguments = parser.parse_args(argv[1:])
    titles = {
        "linearity": "Output and nonlinearity of the model, 0 to 70 C in 0.5 C steps, every trim code and corner",
        "trimmed": f"Trim search on the model over mismatch samples, beside the trim search record of the transistors",
    }
    try:
        if arguments.record == "linearity":
            lines = linearity(arguments.parameters, arguments.out)
        else:
            if arguments.budget is None:
                raise ModelError("trimmed takes --budget")
            lines = trimmed(arguments.parameters, arguments.budget, arguments.out, arguments.jobs)
    except (ModelError, subprocess.TimeoutExpired, OSError) as error:
        write_record(arguments.destination, titles[arguments.record], arguments.command, arguments.commit,
                     [f"FAILED: {error}"])
        print(f"error: {error}")
        return 1
    write_record(arguments.destination, titles[arguments.record], arguments.command, arguments.commit, lines)
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
