import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

MODEL = Path(__file__).resolve().parent
ROOT = MODEL.parent
sys.path.insert(0, str(ROOT / "benches"))
from figures import FigureError, Table, check_started, check_tail, read_constants  # noqa: E402

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
# the eight-unit stack has 512 instances against the 64 of the one-unit stack
STACK_RATIO = 8.0
# the fixed load and one trim unit, as drawn in spice/tsense_core.spice
LOAD_WIDTH = 15.93e-6
TRIM_UNIT_WIDTH = 0.5e-6
NOMINAL_CODE = 8
REFERENCE_TEMPERATURE = 37.0
BLOCK_TEMPERATURES = np.arange(0.0, 71.0, 10.0)
CIRCUIT_TEMPERATURES = np.arange(0.0, 71.0, 1.0)
# Each temperature point of the whole macro takes about a second, nearly all of it in the
# MOS models' temperature set-up, so the supply and code cases take 10 C steps.
CASE_TEMPERATURES = np.arange(0.0, 71.0, 10.0)
TEMPERATURE_TOLERANCE = 1e-6
SUPPLY_TOLERANCE = 1e-6
DEGREE = 2
# the bias runs at both ends of the supply range and in its middle
SUPPLIES = (1.08, 1.2, 1.32)
# the whole macro's cases beside the nominal run, each a supply and a trim code
# The case at 1.14 V is fitted by no run. It sits at the limiter's knee, where the model's
# sharp lower line of two departs most from the transistors' soft one.
SUPPLY_CASES = ((1.08, NOMINAL_CODE), (1.14, NOMINAL_CODE), (1.32, NOMINAL_CODE), (1.2, 0), (1.2, 15))
# the steps that core.sp applies
# Over the supply range load_gate rises up to about 50 mV above its level at the corner's
# supply (slow_cold at 1.32 V) and falls up to about 70 mV below it (typical at 1.08 V).
LOAD_GATE_STEP = 50e-3
LOAD_GATE_LOW_STEP = -0.1
TAIL_STEP = 0.02
EMITTER_STEP = 0.02
OUTPUT_CURRENT = 100e-9
# guesses for the first bias run, at the typical 37 C operating point
GUESS_HOLD = {"ibe1": 0.603, "ibe8": 0.546, "itail": 0.357}
GUESS_LOAD_PER_TAIL = 4.9
# start-up ends when every bias output stays within these bands of its final value
STARTUP_CURRENT_BAND = 1e-3
STARTUP_VOLTAGE_BAND = 1e-3
EN_LEVEL = 0.5
STARTUP_SETTLED_SHARE = 0.8
SIMULATION_TIMEOUT = 900
# Independent runs go at once, each ngspice on one thread. The whole-macro runs take a pool
# of their own, so that the block runs behind the fit never queue behind them.
BLOCK_WORKERS = 3
CIRCUIT_WORKERS = 2
# The model's outputs settle into 2 pF with about 70 ns, and a 10 C step of 3.7 mV read after
# 500 ns still lagged by 0.0075 C, so every temperature of the model's sweep waits 2 us.
MODEL_SETTLE_NS = 2000
GENERATED_INCLUDES = ("hold.inc", "drive.inc", "case.inc")


class ModelError(FigureError):
    pass


def thermal_voltage(temperature):
    return BOLTZMANN * (np.asarray(temperature) + KELVIN) / CHARGE


def delta_vbe(emission, ibe1, ibe8, temperature):
    return emission * thermal_voltage(temperature) * np.log(STACK_RATIO * np.asarray(ibe1) / np.asarray(ibe8))


def emission_coefficient(delta, ibe1, ibe8, temperature):
    return np.asarray(delta) / delta_vbe(1.0, ibe1, ibe8, temperature)


def check_grid(values, expected, what):
    values = np.asarray(values)
    if len(values) != len(expected) or np.max(np.abs(values - expected)) > TEMPERATURE_TOLERANCE:
        raise ModelError(f"{what} covers {len(values)} temperatures, not {expected[0]:g} to {expected[-1]:g} C in {len(expected)} steps")


def fit_temperature(temperature, values, relative):
    """Coefficients of value(T) about the reference temperature, relative or absolute."""
    values = np.asarray(values, dtype=float)
    if not np.all(np.isfinite(values)):
        raise ModelError("a fitted quantity holds a NaN or infinite value")
    coefficients = np.polynomial.polynomial.polyfit(np.asarray(temperature) - REFERENCE_TEMPERATURE, values, DEGREE)
    at_reference = coefficients[0]
    if relative:
        if at_reference == 0:
            raise ModelError("a relative fit has a zero value at the reference temperature")
        return [at_reference] + list(coefficients[1:] / at_reference)
    return list(coefficients)


def load_width(code):
    # a high trim bit turns its fingers off
    return LOAD_WIDTH + TRIM_UNIT_WIDTH * (15 - np.asarray(code))


def trim_exponent(ratio_by_code):
    """Exponent p and curvature q in ratio(code) = ratio(8) exp((p + q x) x), x = ln(width(8) / width(code)).

    Both come by least squares over the codes other than 8, at each temperature.
    """
    codes = [code for code in ratio_by_code if code != NOMINAL_CODE]
    if NOMINAL_CODE not in ratio_by_code or len({float(load_width(code)) for code in codes}) < 2:
        raise ModelError("the trim fit needs code 8 and at least two other codes")
    nominal = np.asarray(ratio_by_code[NOMINAL_CODE], dtype=float)
    x = np.array([math.log(load_width(NOMINAL_CODE) / load_width(code)) for code in codes])
    with np.errstate(divide="ignore", invalid="ignore"):
        y = np.array([np.log(np.asarray(ratio_by_code[code], dtype=float) / nominal) for code in codes])
    if not np.all(np.isfinite(y)):
        raise ModelError("a trim code's gain is not a positive number")
    design = np.column_stack([x, x * x])
    exponent, curvature = np.linalg.lstsq(design, y.reshape(len(codes), -1), rcond=None)[0]
    return exponent.reshape(nominal.shape), curvature.reshape(nominal.shape)


def trim_factor(code, exponent, curvature):
    x = np.log(load_width(NOMINAL_CODE) / load_width(code))
    return np.exp((exponent + curvature * x) * x)


def supply_sensitivity(supplies, values, reference):
    """Linear and square coefficients of a quantity against the supply about the reference supply.

    Both are relative to the value at the reference supply, by least squares at each temperature.
    """
    supplies = np.asarray(supplies, dtype=float)
    values = np.asarray(values, dtype=float)
    if len(supplies) < 3 or values.shape[0] != len(supplies):
        raise ModelError(f"a supply fit needs runs at three supplies or more, and has {values.shape[0]}")
    at = np.nonzero(np.abs(supplies - reference) < SUPPLY_TOLERANCE)[0]
    if len(at) != 1:
        raise ModelError(f"a supply fit has no run at the reference supply of {reference:g} V")
    square, linear, _ = np.polyfit(supplies - reference, values, 2)
    return linear / values[at[0]], square / values[at[0]]


def load_gate_lines(supplies, load_gate, reference):
    """The limiter's regulated line, as a level at the reference supply and a slope, and the pass device's drop.

    The regulated line runs through the two highest supplies. The drop is taken at the
    lowest, below the limiter's set point, where the pass device is fully on.
    """
    supplies = np.asarray(supplies, dtype=float)
    load_gate = np.asarray(load_gate, dtype=float)
    if len(supplies) < 3 or load_gate.shape[0] != len(supplies):
        raise ModelError(f"the load_gate fit needs bias runs at three supplies, and has {load_gate.shape[0]}")
    order = np.argsort(supplies)
    supplies = supplies[order]
    load_gate = load_gate[order]
    if np.min(np.diff(supplies)) < SUPPLY_TOLERANCE:
        raise ModelError("the load_gate fit has two bias runs at one supply")
    if np.any(load_gate <= 0) or np.any(load_gate >= supplies.reshape(-1, *[1] * (load_gate.ndim - 1))):
        raise ModelError("a bias run's load_gate lies outside 0 to its supply")
    slope = (load_gate[-1] - load_gate[-2]) / (supplies[-1] - supplies[-2])
    level = load_gate[-1] + slope * (reference - supplies[-1])
    drop = supplies[0] - load_gate[0]
    return level, slope, drop


def load_gate_sensitivity(changes):
    """Linear and square coefficients of the gain's relative change against a load_gate step.

    changes maps each step in V to ratio / nominal - 1. The fit runs through zero at the
    nominal load_gate.
    """
    steps = np.array(list(changes), dtype=float)
    if len(steps) < 2 or len(set(steps)) != len(steps) or np.any(steps == 0):
        raise ModelError("the load_gate fit needs two different nonzero steps")
    values = [np.asarray(change, dtype=float) for change in changes.values()]
    shape = values[0].shape
    design = np.column_stack([steps, steps * steps])
    linear, square = np.linalg.lstsq(design, np.array(values).reshape(len(steps), -1), rcond=None)[0]
    return linear.reshape(shape), square.reshape(shape)


def startup_delay(time, en, signals, bands):
    """Time from the en edge until every signal stays within its band of its final value."""
    time = np.asarray(time)
    en = np.asarray(en)
    rising = np.nonzero((en[:-1] < EN_LEVEL) & (en[1:] >= EN_LEVEL))[0]
    if len(rising) != 1:
        raise ModelError(f"the start-up run has {len(rising)} rising en edges, not one")
    edge = time[rising[0] + 1]
    last_outside = edge
    for name, values in signals.items():
        values = np.asarray(values)
        final = values[-1]
        outside = np.nonzero((time >= edge) & (np.abs(values - final) > bands[name](final)))[0]
        if len(outside):
            last_outside = max(last_outside, time[outside[-1] + 1])
    # the final values are the run's last, so a signal must stay in its band for the last fifth
    if last_outside > edge + STARTUP_SETTLED_SHARE * (time[-1] - edge):
        raise ModelError("a bias output has not settled within the start-up run")
    return last_outside - edge


def pwl(temperature, values):
    pairs = ", ".join(f"{t:g}, {v:.10e}" for t, v in zip(temperature, values))
    return f"pwl(temper, {pairs})"


def hold_include(temperature, voltages, load_per_tail, supply_offset=0.0):
    lines = [f".param supply_offset={supply_offset:g}"]
    for name in ("ibe1", "ibe8", "itail"):
        lines.append(f"bhold_{name} {name}_hold 0 v={pwl(temperature, voltages[name])}")
    lines.append(f"bload_per_tail load_per_tail 0 v={pwl(temperature, load_per_tail)}")
    return "\n".join(lines) + "\n"


def drive_include(temperature, currents, load_gate, code=NOMINAL_CODE, emitter_scale=1.0, tail_scale=1.0,
                  load_gate_step=0.0, output_current=0.0):
    lines = [f".param code={code:d} emitter_scale={emitter_scale:g} tail_scale={tail_scale:g}",
             f".param load_gate_step={load_gate_step:g} output_current={output_current:g}"]
    for name in ("ibe1", "ibe8", "itail"):
        lines.append(f"b{name}_current {name}_current 0 v={pwl(temperature, np.asarray(currents[name]) * 1e6)}")
    lines.append(f"bload_gate_level load_gate_level 0 v={pwl(temperature, load_gate)}")
    return "\n".join(lines) + "\n"


def write_deck(template, folder, header, netlist, temperatures=None):
    """The template with the corner's header and the cells first, and its own includes made absolute.

    With temperatures given, they replace the range of the template's one temperature sweep.
    """
    template = Path(template)
    if not template.is_file():
        raise ModelError(f"deck {template} is missing")
    lines = template.read_text().splitlines()
    body = []
    sweeps = 0
    for line in lines[1:]:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and words[1] not in GENERATED_INCLUDES:
            line = f".include {(template.parent / words[1]).resolve()}"
        if words[:2] == ["dc", "temp"]:
            sweeps += 1
            if temperatures is not None:
                line = temperature_sweep(temperatures)
        body.append(line)
    if temperatures is not None and sweeps != 1:
        raise ModelError(f"deck {template.name} has {sweeps} temperature sweeps, not one")
    deck = [lines[0], f".include {header}", f".include {netlist}"] + body
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / template.name
    path.write_text("\n".join(deck) + "\n")
    return path


def temperature_sweep(temperatures):
    temperatures = np.asarray(temperatures, dtype=float)
    steps = np.diff(temperatures)
    if len(temperatures) < 2 or np.any(steps <= 0) or np.ptp(steps) > TEMPERATURE_TOLERANCE:
        raise ModelError("a temperature sweep needs two or more rising temperatures in equal steps")
    return f"dc temp {temperatures[0]:g} {temperatures[-1]:g} {steps[0]:g}"


def simulate(template, folder, header, netlist, includes, data_name, temperatures=None):
    for name, text in includes.items():
        (folder / name).parent.mkdir(parents=True, exist_ok=True)
        (folder / name).write_text(text)
    deck = write_deck(template, folder, header, netlist, temperatures)
    log = folder / (deck.stem + ".log")
    try:
        with log.open("w") as output:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output,
                                    stderr=subprocess.STDOUT, timeout=SIMULATION_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ModelError(f"{deck.name} ran past {SIMULATION_TIMEOUT} s") from None
    if result.returncode != 0:
        raise ModelError(f"ngspice exited {result.returncode} on {deck.name}, see {log}")
    return Table(folder / data_name)


def bias_block(folder, header, netlist, voltages, load_per_tail, supply_offset=0.0):
    include = hold_include(BLOCK_TEMPERATURES, voltages, load_per_tail, supply_offset)
    table = simulate(MODEL / "bias.sp", folder, header, netlist, {"hold.inc": include}, "bias.dat")
    check_grid(table.scale, BLOCK_TEMPERATURES, f"{folder.name}/bias.dat")
    check_tail(table["itail"], read_constants()["tail_nominal"])
    return {name: table[name] for name in ("ibe1", "ibe8", "itail", "load_gate")}


def core_block(folder, header, netlist, currents, load_gate, **steps):
    include = drive_include(BLOCK_TEMPERATURES, currents, load_gate, **steps)
    table = simulate(MODEL / "core.sp", folder, header, netlist, {"drive.inc": include}, "core.dat")
    check_grid(table.scale, BLOCK_TEMPERATURES, f"{folder.name}/core.dat")
    return table


# the runs of the core about its operating point, each one step away from it
CORE_STEPS = {
    "nominal": {},
    "load_gate_step": {"load_gate_step": LOAD_GATE_STEP},
    "load_gate_low_step": {"load_gate_step": LOAD_GATE_LOW_STEP},
    "tail_step": {"tail_scale": 1 + TAIL_STEP},
    "emitter_step": {"emitter_scale": 1 + EMITTER_STEP},
    "output_step": {"output_current": OUTPUT_CURRENT},
    "code0": {"code": 0},
    "code15": {"code": 15},
}


def characterise(folder, header, netlist, vdd, pool):
    """Every block run, those that share their inputs at once on pool, and the fitted parameters."""
    temperature = BLOCK_TEMPERATURES
    guess = {name: np.full(len(temperature), level) for name, level in GUESS_HOLD.items()}
    guess_load = np.full(len(temperature), GUESS_LOAD_PER_TAIL)
    first = bias_block(folder / "bias_guess", header, netlist, guess, guess_load)

    point = core_block(folder / "operating_point", header, netlist, first, first["load_gate"])
    held = {name: point[f"{name}_voltage"] for name in ("ibe1", "ibe8", "itail")}
    load_per_tail = point["load_gate_current"] / first["itail"]

    # Leakage of both blocks sets the outputs with en low, so they come from the whole macro.
    disabled = pool.submit(simulate, MODEL / "disabled.sp", folder / "disabled", header, netlist, {}, "disabled.dat")
    start = pool.submit(simulate, MODEL / "startup.sp", folder / "startup", header, netlist,
                        {"hold.inc": hold_include(temperature, held, load_per_tail)}, "startup.dat")

    # the corner's own supply is among the bias runs, so that the core runs take their inputs from it
    supplies = sorted({round(supply, 6) for supply in SUPPLIES + (vdd,)})
    supply_runs = {supply: pool.submit(bias_block, folder / f"bias_{supply:g}V", header, netlist, held,
                                       load_per_tail, supply - vdd)
                   for supply in supplies}
    supply_runs = {supply: run.result() for supply, run in supply_runs.items()}
    bias = supply_runs[round(vdd, 6)]

    core = {name: pool.submit(core_block, folder / f"core_{name}", header, netlist, bias, bias["load_gate"], **steps)
            for name, steps in CORE_STEPS.items()}
    core = {name: run.result() for name, run in core.items()}
    disabled = disabled.result()
    check_grid(disabled.scale, temperature, "disabled.dat")
    return fit(temperature, vdd, supply_runs, core, disabled, start.result())


def fit(temperature, vdd, supply_runs, core, disabled, start):
    parameters = {"reference_temperature": REFERENCE_TEMPERATURE, "reference_vdd": vdd}
    supplies = list(supply_runs)
    bias = supply_runs[round(vdd, 6)]

    for name in ("ibe1", "ibe8", "itail"):
        coefficients = fit_temperature(temperature, bias[name], relative=True)
        parameters.update(named(name, coefficients))
        linear, square = supply_sensitivity(supplies, [supply_runs[supply][name] for supply in supplies], vdd)
        parameters.update(named(f"{name}_supply", fit_temperature(temperature, linear, relative=False)))
        parameters.update(named(f"{name}_supply_square", fit_temperature(temperature, square, relative=False)))

    level, slope, drop = load_gate_lines(supplies, [supply_runs[supply]["load_gate"] for supply in supplies], vdd)
    parameters.update(named("regulated_level", fit_temperature(temperature, level, relative=False)))
    parameters.update(named("regulated_supply", fit_temperature(temperature, slope, relative=False)))
    parameters.update(named("pass_drop", fit_temperature(temperature, drop, relative=False)))

    nominal = core["nominal"]
    delta = nominal["delta_vbe"]
    emission = emission_coefficient(delta, bias["ibe1"], bias["ibe8"], temperature)
    parameters.update(named("emission", fit_temperature(temperature, emission, relative=True)))

    ratio = {name: table["differential"] / table["delta_vbe"] for name, table in core.items()}
    parameters.update(named("ratio", fit_temperature(temperature, ratio["nominal"], relative=True)))
    for name, step in (("tail", TAIL_STEP), ("emitter", EMITTER_STEP)):
        parameters[f"ratio_{name}"] = float(np.mean((ratio[f"{name}_step"] / ratio["nominal"] - 1) / step))
    linear, square = load_gate_sensitivity({LOAD_GATE_STEP: ratio["load_gate_step"] / ratio["nominal"] - 1,
                                            LOAD_GATE_LOW_STEP: ratio["load_gate_low_step"] / ratio["nominal"] - 1})
    parameters.update(named("ratio_load_gate", fit_temperature(temperature, linear, relative=False)))
    parameters["ratio_load_gate_square"] = float(np.mean(square))

    exponent, curvature = trim_exponent({NOMINAL_CODE: ratio["nominal"], 0: ratio["code0"], 15: ratio["code15"]})
    parameters.update(named("trim_exponent", fit_temperature(temperature, exponent, relative=False)))
    parameters.update(named("trim_curvature", fit_temperature(temperature, curvature, relative=False)))
    parameters["load_width"] = LOAD_WIDTH
    parameters["trim_unit_width"] = TRIM_UNIT_WIDTH

    load_drop = bias["load_gate"] - nominal["common_mode"]
    parameters.update(named("load_drop", fit_temperature(temperature, load_drop, relative=False)))
    drop_per_code = -(core["code15"]["common_mode"] - core["code0"]["common_mode"]) / 15
    parameters["load_drop_per_code"] = float(np.mean(drop_per_code))

    resistance = (core["output_step"]["outp"] - nominal["outp"]) / OUTPUT_CURRENT
    parameters.update(named("output_resistance", fit_temperature(temperature, resistance, relative=True)))

    for side in ("outp", "outn"):
        drop = vdd - disabled[side]
        parameters.update(named(f"{side}_disabled_drop", fit_temperature(temperature, drop, relative=False)))

    bands = {
        "ibe1": lambda final: STARTUP_CURRENT_BAND * abs(final),
        "ibe8": lambda final: STARTUP_CURRENT_BAND * abs(final),
        "itail": lambda final: STARTUP_CURRENT_BAND * abs(final),
        "load_gate": lambda final: STARTUP_VOLTAGE_BAND,
    }
    signals = {name: start[name] for name in bands}
    parameters["startup_delay"] = float(startup_delay(start.scale, start["en"], signals, bands))
    return parameters


def named(name, coefficients):
    names = [f"{name}_at_reference"] + [f"{name}_tc{power}" for power in range(1, len(coefficients))]
    return {key: float(value) for key, value in zip(names, coefficients)}


def parameter_file(parameters, source):
    lines = [f"// generated by model/characterise.py from {source}, and written again by make model-parameters"]
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise ModelError(f"parameter {name} is not a finite number")
        lines.append(f"localparam real {name} = {value:.12e};")
    return "\n".join(lines) + "\n"


def sweep_lines(text):
    """Temperature, code, outp and outn of each line of the model's sweep printout."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != "sweep":
            continue
        if len(words) != 5:
            raise ModelError(f"sweep line {number} has {len(words) - 1} values, not 4: {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise ModelError(f"sweep line {number} holds a value that is not a number: {line!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ModelError(f"sweep line {number} holds a NaN or infinite value: {line!r}")
        rows.append(values)
    return rows


def read_sweep(text, expected_temperature, code):
    """outp - outn against temperature from the model's sweep printout."""
    rows = [row for row in sweep_lines(text) if int(row[1]) == code]
    if not rows:
        raise ModelError(f"the model's sweep printed no line for code {code}")
    rows = np.array(rows)
    check_grid(rows[:, 0], expected_temperature, "the model's sweep")
    return rows[:, 2] - rows[:, 3]


def compile_model(include_folder, binary):
    """The model with its sweep driver, on the parameter file in include_folder."""
    command = ["iverilog", "-g2012", "-I", str(include_folder), "-o", str(binary),
               str(MODEL / "tsense.sv"), str(MODEL / "tsense_sweep.sv")]
    result = subprocess.run(command, capture_output=True, text=True, timeout=SIMULATION_TIMEOUT)
    if result.returncode != 0:
        raise ModelError(f"iverilog exited {result.returncode}: {result.stdout}{result.stderr}")
    return binary


def run_model(folder, vdd, step, plusargs=(f"+code={NOMINAL_CODE}",), log=None):
    binary = compile_model(folder, folder / "sweep.vvp")
    command = ["vvp", "-n", str(binary), f"+vdd={vdd:.6g}", f"+temperature_step={step:g}",
               f"+settle_ns={MODEL_SETTLE_NS:g}"]
    result = subprocess.run(command + list(plusargs), capture_output=True, text=True, timeout=SIMULATION_TIMEOUT)
    log = log or folder / "sweep.log"
    log.parent.mkdir(parents=True, exist_ok=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelError(f"vvp exited {result.returncode}, see {log}")
    return result.stdout


def case_include(supply, code):
    if not 0 <= code <= 15 or code != int(code):
        raise ModelError(f"trim code {code} is not one of 0 to 15")
    return f".param supply={supply:g} code={int(code):d}\n"


def agreement_lines(temperature, model, transistors, slope):
    lines = ["temperature model_mv transistors_mv error_c"]
    for t, m, v in zip(temperature, model, transistors):
        lines.append(f"{t:g} {m * 1e3:.5f} {v * 1e3:.5f} {(m - v) / slope:+.4f}")
    return lines


def whole_circuit(folder, header, netlist, supply, code, temperatures=None):
    """outp - outn of the whole macro over temperature at one supply and trim code."""
    circuit = simulate(MODEL / "circuit.sp", folder, header, netlist, {"case.inc": case_include(supply, code)},
                       "circuit.dat", temperatures)
    check_grid(circuit.scale, CIRCUIT_TEMPERATURES if temperatures is None else temperatures,
               f"{folder.name}/circuit.dat")
    check_started(circuit)
    return circuit["outp"] - circuit["outn"]


def case_folder(folder, supply, code):
    return folder / f"case_{supply:g}V_code{code}"


def supply_case(folder, supply, code, transistors, slope):
    """Largest difference in C between the model and the whole macro at one supply and trim code."""
    case = case_folder(folder, supply, code)
    temperature = CASE_TEMPERATURES
    step = temperature[1] - temperature[0]
    model = read_sweep(run_model(folder, supply, step, (f"+code={code}",), case / "sweep.log"), temperature, code)
    (case / "agreement.txt").write_text("\n".join(agreement_lines(temperature, model, transistors, slope)) + "\n")
    return error_c(model, transistors, slope)


def error_c(model, transistors, slope):
    model = np.asarray(model)
    transistors = np.asarray(transistors)
    if model.shape != transistors.shape:
        raise ModelError(f"the model gives {model.size} values and the transistors {transistors.size}")
    return float(np.max(np.abs(model - transistors)) / slope)


def worst_error(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)) or np.any(errors < 0):
        raise ModelError(f"the agreement cases gave {errors.size} errors, not all finite magnitudes")
    return float(np.max(errors))


def command_files(environ, names=()):
    """The run folder, header and netlist that signoff gives a command bench, with more names required."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") + names if not environ.get(name)]
    if missing:
        raise ModelError(f"{', '.join(missing)} not set")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(environ[name]).is_file():
            raise ModelError(f"{name} names {environ[name]}, which is missing")
    return Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"])


def environment(environ):
    folder, header, netlist = command_files(environ, ("SIGNOFF_VDD", "SIGNOFF_CORNER"))
    try:
        vdd = float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD {environ['SIGNOFF_VDD']!r} is not a number") from None
    return folder, header, netlist, vdd


def main(environ):
    try:
        folder, header, netlist, vdd = environment(environ)
        slope = read_constants()["slope"]
        with ThreadPoolExecutor(BLOCK_WORKERS) as blocks, ThreadPoolExecutor(CIRCUIT_WORKERS) as circuits:
            # the whole macro needs no parameters, so its runs start first
            nominal = circuits.submit(whole_circuit, folder / "circuit", header, netlist, vdd, NOMINAL_CODE)
            cases = [circuits.submit(whole_circuit, case_folder(folder, supply, code), header, netlist, supply, code,
                                     CASE_TEMPERATURES)
                     for supply, code in SUPPLY_CASES]
            parameters = characterise(folder, header, netlist, vdd, blocks)
            source = f"the block runs of bench model at corner {environ['SIGNOFF_CORNER']}"
            (folder / "tsense_parameters.svh").write_text(parameter_file(parameters, source))
            model = read_sweep(run_model(folder, vdd, 1.0), CIRCUIT_TEMPERATURES, NOMINAL_CODE)

            transistors = nominal.result()
            lines = agreement_lines(CIRCUIT_TEMPERATURES, model, transistors, slope)
            (folder / "agreement.txt").write_text("\n".join(lines) + "\n")
            result = error_c(model, transistors, slope)

            supply_errors = [supply_case(folder, supply, code, case.result(), slope)
                             for (supply, code), case in zip(SUPPLY_CASES, cases)]
        lines = ["supply_v code error_c"]
        lines += [f"{supply:g} {code:d} {error:.4f}" for (supply, code), error in zip(SUPPLY_CASES, supply_errors)]
        (folder / "supply_agreement.txt").write_text("\n".join(lines) + "\n")
        supply_result = worst_error(supply_errors)
    except FigureError as error:
        print(f"error: {error}")
        return 1
    except Exception as error:
        print(f"error: {type(error).__name__}: {error}")
        return 1
    print(f"startup_delay_us = {parameters['startup_delay'] * 1e6:.4g}")
    print(f"error_c = {result:.4g}")
    print(f"supply_error_c = {supply_result:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(os.environ))
