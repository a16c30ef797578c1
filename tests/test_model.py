import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import records  # noqa: E402
from characterise import ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
SLOPE = 0.360e-3


# thermal voltage and delta-VBE, worked by hand
def test_thermal_voltage_at_37_c():
    assert characterise.thermal_voltage(37.0) == pytest.approx(26.7268e-3, rel=1e-5)


def test_delta_vbe_with_more_current_in_the_one_unit_stack():
    # 1.02 x 26.7268 mV x ln(8 x 3 / 2.5) = 1.02 x 26.7268 mV x 2.261763
    assert characterise.delta_vbe(1.02, 3e-6, 2.5e-6, 37.0) == pytest.approx(61.659e-3, rel=1e-4)


def test_delta_vbe_with_more_current_in_the_eight_unit_stack():
    # 1.02 x 26.7268 mV x ln(8 x 2.5 / 3) = 1.02 x 26.7268 mV x 1.897120
    assert characterise.delta_vbe(1.02, 2.5e-6, 3e-6, 37.0) == pytest.approx(51.718e-3, rel=1e-4)


def test_emission_coefficient_in_both_orders():
    assert characterise.emission_coefficient(61.659e-3, 3e-6, 2.5e-6, 37.0) == pytest.approx(1.02, rel=1e-4)
    assert characterise.emission_coefficient(61.659e-3, 2.5e-6, 3e-6, 37.0) == pytest.approx(1.2161, rel=1e-3)


# temperature fits
TEMPERATURES = np.arange(0.0, 71.0, 10.0)


def test_relative_fit_known_answer():
    dt = TEMPERATURES - 37.0
    values = 2e-6 * (1 + 3e-3 * dt + 1e-5 * dt**2)
    coefficients = characterise.fit_temperature(TEMPERATURES, values, relative=True)
    assert coefficients == pytest.approx([2e-6, 3e-3, 1e-5], rel=1e-6)


def test_absolute_fit_keeps_the_sign_of_the_slope():
    dt = TEMPERATURES - 37.0
    values = 1.1 - 5e-4 * dt - 2e-6 * dt**2
    assert characterise.fit_temperature(TEMPERATURES, values, relative=False) == pytest.approx(
        [1.1, -5e-4, -2e-6], rel=1e-6)


def test_fit_refuses_nan():
    values = np.ones(len(TEMPERATURES))
    values[3] = np.nan
    with pytest.raises(ModelError):
        characterise.fit_temperature(TEMPERATURES, values, relative=True)


def test_grid_check_refuses_a_short_sweep():
    with pytest.raises(ModelError):
        characterise.check_grid(TEMPERATURES[:-1], TEMPERATURES, "sweep")
    with pytest.raises(ModelError):
        characterise.check_grid(TEMPERATURES + 5, TEMPERATURES, "sweep")


# trim exponent
def test_trim_factor_known_answer():
    # x = ln(19.43 / 15.93) = 0.198614 at code 15, and exp((0.37 + 0.05 x) x) = exp(0.075459)
    assert characterise.trim_factor(15, 0.37, 0.05) == pytest.approx(1.078380, rel=1e-6)
    # x = ln(19.43 / 23.43) = -0.187199 at code 0, and exp((0.37 - 0.05 x') x) with x' = |x|
    assert characterise.trim_factor(0, 0.37, 0.05) == pytest.approx(0.934717, rel=1e-6)
    assert characterise.trim_factor(8, 0.37, 0.05) == 1.0


@pytest.mark.parametrize("curvature", [0.05, -0.05, 0.0])
def test_trim_exponent_known_answer_and_sign(curvature):
    ratios = {code: 1.96 * characterise.trim_factor(code, 0.37, curvature) for code in (0, 8, 15)}
    exponent, fitted_curvature = characterise.trim_exponent(ratios)
    assert exponent == pytest.approx(0.37, rel=1e-9)
    assert fitted_curvature == pytest.approx(curvature, abs=1e-9)
    swapped = {0: ratios[15], 8: ratios[8], 15: ratios[0]}
    assert characterise.trim_exponent(swapped)[0] == pytest.approx(-0.37, rel=0.02)


def test_trim_exponent_holds_at_every_fitted_code_and_temperature():
    exponent = 0.36 + 1e-4 * (TEMPERATURES - 37.0)
    ratios = {code: 1.96 * characterise.trim_factor(code, exponent, 0.03) for code in (0, 8, 15)}
    fitted = characterise.trim_exponent(ratios)
    for code in (0, 15):
        assert characterise.trim_factor(code, *fitted) == pytest.approx(ratios[code] / 1.96, rel=1e-12)


def test_trim_exponent_needs_the_nominal_code_and_two_others():
    with pytest.raises(ModelError):
        characterise.trim_exponent({0: 1.9, 15: 2.0})
    with pytest.raises(ModelError):
        characterise.trim_exponent({0: 1.9, 8: 1.96})
    with pytest.raises(ModelError):
        characterise.trim_exponent({0: -1.9, 8: 1.96, 15: 2.0})


# supply fits
SUPPLIES = [1.08, 1.2, 1.32]


def test_supply_sensitivity_known_answer_and_sign():
    itail = np.array([2e-6 * (1 + 0.05 * (supply - 1.2) - 0.06 * (supply - 1.2) ** 2) for supply in SUPPLIES])
    assert characterise.supply_sensitivity(SUPPLIES, itail, 1.2) == pytest.approx((0.05, -0.06), rel=1e-9)
    assert characterise.supply_sensitivity(SUPPLIES[::-1], itail[::-1], 1.2) == pytest.approx((0.05, -0.06), rel=1e-9)
    assert characterise.supply_sensitivity(SUPPLIES, itail[::-1], 1.2) == pytest.approx((-0.05, -0.06), rel=1e-9)
    # at 1.08 V the value is 0.993136 of the 1.2 V one and the slope 0.05 + 2 x 0.06 x 0.12 = 0.0644
    assert characterise.supply_sensitivity(SUPPLIES, itail, 1.08) == pytest.approx(
        (0.0644 / 0.993136, -0.06 / 0.993136), rel=1e-9)


def test_supply_sensitivity_over_temperature():
    slopes = np.array([0.056, 0.050, 0.045])
    values = np.array([2e-6 * (1 + slopes * (supply - 1.2)) for supply in SUPPLIES])
    linear, square = characterise.supply_sensitivity(SUPPLIES, values, 1.2)
    assert linear == pytest.approx(slopes, rel=1e-9)
    assert square == pytest.approx([0.0] * 3, abs=1e-9)


def test_supply_sensitivity_needs_three_supplies_and_the_reference():
    with pytest.raises(ModelError):
        characterise.supply_sensitivity(SUPPLIES, np.ones(3), 1.1)
    with pytest.raises(ModelError):
        characterise.supply_sensitivity(SUPPLIES[:2], np.ones(2), 1.2)


def limiter(supply, level=1.125, slope=0.03, drop=0.003):
    return min(level + slope * (supply - 1.2), supply - drop)


def test_load_gate_lines_known_answer_in_both_orders():
    load_gate = [limiter(supply) for supply in SUPPLIES]
    assert load_gate[0] == pytest.approx(1.077)
    assert characterise.load_gate_lines(SUPPLIES, load_gate, 1.2) == pytest.approx((1.125, 0.03, 0.003))
    assert characterise.load_gate_lines(SUPPLIES[::-1], load_gate[::-1], 1.2) == pytest.approx((1.125, 0.03, 0.003))
    # the regulated level moves with the reference supply, and the drop does not
    assert characterise.load_gate_lines(SUPPLIES, load_gate, 1.08) == pytest.approx((1.1214, 0.03, 0.003))


def test_load_gate_lines_over_temperature():
    load_gate = np.array([[limiter(supply, level) for level in (1.105, 1.127, 1.145)] for supply in SUPPLIES])
    level, slope, drop = characterise.load_gate_lines(SUPPLIES, load_gate, 1.2)
    assert level == pytest.approx([1.105, 1.127, 1.145])
    assert slope == pytest.approx([0.03] * 3)
    assert drop == pytest.approx([0.003] * 3)


@pytest.mark.parametrize("supplies, load_gate", [
    ([1.08, 1.2], [1.077, 1.125]),
    ([1.08, 1.2, 1.2], [1.077, 1.125, 1.125]),
    ([1.08, 1.2, 1.32], [1.077, 1.125, 1.33]),
    ([1.08, 1.2, 1.32], [1.077, -1.125, 1.129]),
])
def test_load_gate_lines_refuse_garbled_runs(supplies, load_gate):
    with pytest.raises(ModelError):
        characterise.load_gate_lines(supplies, load_gate, 1.2)


def test_load_gate_sensitivity_known_answer_in_both_orders():
    def change(step):
        return 0.062 * step + 0.03 * step**2
    changes = {0.01: change(0.01), -0.1: change(-0.1)}
    assert characterise.load_gate_sensitivity(changes) == pytest.approx((0.062, 0.03), rel=1e-9)
    reversed_order = {-0.1: change(-0.1), 0.01: change(0.01)}
    assert characterise.load_gate_sensitivity(reversed_order) == pytest.approx((0.062, 0.03), rel=1e-9)
    falling = {0.01: -change(0.01), -0.1: -change(-0.1)}
    assert characterise.load_gate_sensitivity(falling) == pytest.approx((-0.062, -0.03), rel=1e-9)


@pytest.mark.parametrize("changes", [{0.01: 6e-4}, {0.01: 6e-4, 0.0: 0.0}])
def test_load_gate_sensitivity_refuses_too_few_steps(changes):
    with pytest.raises(ModelError):
        characterise.load_gate_sensitivity(changes)


# start-up delay
def startup_case(tau=2e-6, edges=1):
    time = np.arange(0.0, 100e-6, 0.01e-6)
    en = np.where(time >= 1.005e-6, 1.2, 0.0)
    if edges == 2:
        en = np.where((time >= 50e-6) & (time < 60e-6), 0.0, en)
    signal = np.where(time > 1e-6, 1 - np.exp(-(time - 1e-6) / tau), 0.0)
    return time, en, signal


def test_startup_delay_known_answer():
    time, en, signal = startup_case()
    bands = {"itail": lambda final: 1e-3 * abs(final)}
    delay = characterise.startup_delay(time, en, {"itail": signal}, bands)
    # 2 us x ln(1000), less the 0.01 us from the edge to the signal's start
    assert delay == pytest.approx(2e-6 * np.log(1000), abs=0.03e-6)


def test_startup_delay_takes_the_slowest_signal_in_either_order():
    time, en, fast = startup_case(tau=1e-6)
    _, _, slow = startup_case(tau=3e-6)
    bands = {name: (lambda final: 1e-3 * abs(final)) for name in ("first", "second")}
    one = characterise.startup_delay(time, en, {"first": fast, "second": slow}, bands)
    other = characterise.startup_delay(time, en, {"first": slow, "second": fast}, bands)
    assert one == other == pytest.approx(3e-6 * np.log(1000), abs=0.03e-6)


def test_startup_delay_refuses_a_signal_that_never_settles():
    time, en, signal = startup_case(tau=40e-6)
    with pytest.raises(ModelError):
        characterise.startup_delay(time, en, {"itail": signal}, {"itail": lambda final: 1e-3 * abs(final)})


def test_startup_delay_refuses_two_edges():
    time, en, signal = startup_case(edges=2)
    with pytest.raises(ModelError):
        characterise.startup_delay(time, en, {"itail": signal}, {"itail": lambda final: 1e-3 * abs(final)})


# the model's sweep printout
def sweep_text(temperatures, code=8, differential=lambda t: 0.36e-3 * (t + 273.15)):
    return "\n".join(f"sweep {t:.4f} {code} {0.7 + differential(t) / 2:.9e} {0.7 - differential(t) / 2:.9e}"
                     for t in temperatures) + "\n"


def test_read_sweep_known_answer():
    temperatures = np.arange(0.0, 71.0, 1.0)
    values = characterise.read_sweep(sweep_text(temperatures), temperatures, 8)
    assert values[37] == pytest.approx(0.36e-3 * 310.15, rel=1e-8)


@pytest.mark.parametrize("garble", [
    lambda text: text.replace("sweep 5.0000 8 ", "sweep 5.0000 8 x"),
    lambda text: text.replace("sweep 5.0000 8 ", "sweep 5.0000 8 nan "),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("sweep 5.0000")),
    lambda text: text.replace(" 8 ", " 9 "),
    lambda text: "",
])
def test_read_sweep_refuses_garbled_printout(garble):
    temperatures = np.arange(0.0, 71.0, 1.0)
    with pytest.raises(ModelError):
        characterise.read_sweep(garble(sweep_text(temperatures)), temperatures, 8)


# agreement figure
def test_error_c_known_answer_in_both_orders():
    model = np.array([1.0e-3, 2.0e-3, 3.0e-3])
    transistors = np.array([1.0e-3, 2.36e-3, 3.0e-3])
    assert characterise.error_c(model, transistors, SLOPE) == pytest.approx(1.0, rel=1e-9)
    assert characterise.error_c(transistors, model, SLOPE) == pytest.approx(1.0, rel=1e-9)


def test_agreement_lines_give_the_model_less_the_transistors():
    lines = characterise.agreement_lines([0.0, 70.0], [98.0e-3, 124.0e-3], [98.036e-3, 123.928e-3], SLOPE)
    assert lines[1:] == ["0 98.00000 98.03600 -0.1000", "70 124.00000 123.92800 +0.2000"]


def test_worst_error_in_both_orders():
    assert characterise.worst_error([0.12, 0.05, 0.3, 0.01]) == pytest.approx(0.3)
    assert characterise.worst_error([0.01, 0.3, 0.05, 0.12]) == pytest.approx(0.3)


@pytest.mark.parametrize("errors", [[], [0.1, float("nan")], [0.1, -0.2]])
def test_worst_error_refuses_no_value_or_a_bad_one(errors):
    with pytest.raises(ModelError):
        characterise.worst_error(errors)


def test_error_c_refuses_unequal_lengths():
    with pytest.raises(ModelError):
        characterise.error_c(np.zeros(70), np.zeros(71), SLOPE)


# decks, environment and parameters
def test_write_deck_puts_the_header_first_and_resolves_own_includes(tmp_path):
    deck = characterise.write_deck(ROOT / "model" / "bias.sp", tmp_path, "/corner/header.spice", "/corner/cells.spice")
    lines = deck.read_text().splitlines()
    assert lines[1:3] == [".include /corner/header.spice", ".include /corner/cells.spice"]
    assert ".include hold.inc" in lines
    assert f".include {ROOT / 'model' / 'held_bias.inc'}" in lines
    assert f".include {ROOT / 'benches' / 'nodeset_bias.inc'}" in lines


def test_write_deck_sets_the_temperature_sweep(tmp_path):
    temperatures = np.arange(0.0, 71.0, 10.0)
    deck = characterise.write_deck(ROOT / "model" / "circuit.sp", tmp_path, "header", "cells", temperatures)
    lines = deck.read_text().splitlines()
    assert "dc temp 0 70 10" in lines
    assert not any(line.startswith("dc temp") and line != "dc temp 0 70 10" for line in lines)
    assert ".include case.inc" in lines
    with pytest.raises(ModelError):
        characterise.write_deck(ROOT / "model" / "disabled.sp", tmp_path, "header", "cells", [0.0, 10.0, 30.0])
    template = tmp_path / "plain.sp"
    template.write_text("plain\n.control\nop\n.endc\n.end\n")
    with pytest.raises(ModelError):
        characterise.write_deck(template, tmp_path / "run", "header", "cells", [0.0, 10.0])


def test_temperature_sweep_refuses_uneven_steps():
    assert characterise.temperature_sweep([0.0, 35.0, 70.0]) == "dc temp 0 70 35"
    with pytest.raises(ModelError):
        characterise.temperature_sweep([0.0, 10.0, 30.0])
    with pytest.raises(ModelError):
        characterise.temperature_sweep([70.0, 0.0])


def test_case_include_sets_supply_and_code():
    assert characterise.case_include(1.08, 15) == ".param supply=1.08 code=15\n"
    with pytest.raises(ModelError):
        characterise.case_include(1.2, 16)


def test_write_deck_refuses_a_missing_template(tmp_path):
    with pytest.raises(ModelError):
        characterise.write_deck(tmp_path / "none.sp", tmp_path, "header", "cells")


def test_environment_refuses_missing_variables_and_files(tmp_path):
    with pytest.raises(ModelError):
        characterise.environment({"SIGNOFF_DIR": str(tmp_path)})
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": "typical"}
    with pytest.raises(ModelError):
        characterise.environment(environ)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    assert characterise.environment(environ)[3] == 1.2
    with pytest.raises(ModelError):
        characterise.environment(dict(environ, SIGNOFF_VDD="high"))


def test_parameter_file_round_trip_and_nan(tmp_path):
    text = characterise.parameter_file({"ibe1_at_reference": 2.9875e-6, "ratio_tc1": -4.9e-5}, "a test")
    path = tmp_path / "tsense_parameters.svh"
    path.write_text(text)
    assert text.startswith("// generated by model/characterise.py")
    assert records.read_parameter(path, "ratio_tc1") == pytest.approx(-4.9e-5)
    with pytest.raises(ModelError):
        records.read_parameter(path, "ibe8_at_reference")
    with pytest.raises(ModelError):
        characterise.parameter_file({"ratio_tc1": float("nan")}, "a test")


def test_simulate_fails_on_a_missing_data_file(tmp_path):
    template = tmp_path / "empty.sp"
    template.write_text("empty\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    with pytest.raises(characterise.FigureError):
        characterise.simulate(template, tmp_path / "run", "/dev/null", "/dev/null", {}, "none.dat")


# records
def test_nonlinearity_known_answer():
    temperature = np.arange(0.0, 70.25, 0.5)
    bow = 0.36e-3 * 0.2 * (1 - ((temperature - 35.0) / 35.0) ** 2)
    output = 0.36e-3 * (temperature + 273.15) + bow
    # the best-fit line of a parabola is flat at its mean, so the ends are furthest from it
    expected = 0.2 * (1 - np.mean(((temperature - 35.0) / 35.0) ** 2))
    assert expected == pytest.approx(0.2 * 2 / 3, rel=2e-2)
    assert records.nonlinearity_c(temperature, output, SLOPE) == pytest.approx(expected, rel=1e-6)


def test_read_all_codes_refuses_a_missing_code():
    temperature = np.arange(0.0, 3.0, 1.0)
    text = "".join(sweep_text(temperature, code) for code in range(15))
    with pytest.raises(ModelError):
        records.read_all_codes(text, temperature, range(16))


def test_group_sigmas_refuse_a_missing_group(tmp_path):
    path = tmp_path / "budget.txt"
    path.write_text("Group Sigma (C)\nnpn 1.9\nmultiplier 0.34\nreference 0.66\ncore_mos 0.70\n")
    with pytest.raises(ModelError):
        records.group_sigmas(path)
    path.write_text(path.read_text() + "limiter 0.54\n")
    assert records.group_sigmas(path)["limiter"] == pytest.approx(0.54)
    with pytest.raises(ModelError):
        records.group_sigmas(tmp_path / "none.txt")


def test_offset_sigmas_scale_by_the_sensitivity():
    sigmas = {group: 1.0 for group in records.GROUP_OFFSETS}
    sensitivity = {offset: 2.0 for offset in records.GROUP_OFFSETS.values()}
    sensitivity["pair_offset"] = -500.0
    result = records.offset_sigmas(sigmas, sensitivity)
    assert result["pair_offset"] == pytest.approx(0.002)
    assert result["npn_area_error"] == pytest.approx(0.5)
    sensitivity["tail_error"] = 0.0
    with pytest.raises(ModelError):
        records.offset_sigmas(sigmas, sensitivity)


# the model's load_gate, the lower of the regulated level and vdd less the pass device's drop
def probe_load_gate(parameters, vdd, tmp_path):
    binary = tmp_path / "probe.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(parameters.parent), "-o", str(binary),
                    str(ROOT / "model" / "tsense.sv"), str(CASES / "load_gate_probe.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+vdd={vdd}"], capture_output=True, text=True, timeout=60)
    lines = [line.split() for line in result.stdout.splitlines() if line.startswith("load_gate ")]
    assert result.returncode == 0 and len(lines) == 1, result.stdout
    return float(lines[0][1])


def parameters_with(tmp_path, **changes):
    lines = (ROOT / "model" / "typical" / "tsense_parameters.svh").read_text().splitlines()
    for name, value in changes.items():
        found = [index for index, line in enumerate(lines) if line.startswith(f"localparam real {name} = ")]
        assert len(found) == 1
        lines[found[0]] = f"localparam real {name} = {value:.12e};"
    folder = tmp_path / "parameters"
    folder.mkdir()
    (folder / "tsense_parameters.svh").write_text("\n".join(lines) + "\n")
    return folder / "tsense_parameters.svh"


@pytest.mark.parametrize("level, vdd, regulates", [
    (1.125, 1.08, False),
    (1.125, 1.32, True),
    (0.9, 1.08, True),
    (1.5, 1.32, False),
])
def test_model_load_gate_is_the_lower_line(level, vdd, regulates, tmp_path):
    parameters = parameters_with(tmp_path, regulated_level_at_reference=level)
    reference = records.read_parameter(parameters, "reference_vdd")
    slope = records.read_parameter(parameters, "regulated_supply_at_reference")
    drop = records.read_parameter(parameters, "pass_drop_at_reference")
    regulated = level + slope * (vdd - reference)
    assert (regulated < vdd - drop) == regulates
    expected = regulated if regulates else vdd - drop
    # at 37 C every temperature term is zero
    assert probe_load_gate(parameters, vdd, tmp_path) == pytest.approx(expected, abs=1e-9)


# the self-checking bench around the model, clean and with planted bugs
def run_bench(model_folder, tmp_path):
    binary = tmp_path / "tsense_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model" / "typical"), "-o", str(binary),
                    str(model_folder / "tsense.sv"), str(model_folder / "tsense_tb.sv")], check=True)
    return subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=120)


def test_bench_passes_the_model(tmp_path):
    result = run_bench(ROOT / "model", tmp_path)
    assert result.returncode == 0, result.stdout
    assert "tsense_tb: PASS" in result.stdout


@pytest.mark.parametrize("patch", sorted(CASES.glob("*.patch")), ids=lambda path: path.stem)
def test_bench_fails_a_planted_bug(patch, tmp_path):
    copy = tmp_path / "model"
    shutil.copytree(ROOT / "model", copy)
    subprocess.run(["patch", "-s", "-p1", "-d", str(tmp_path), "-i", str(patch)], check=True)
    result = run_bench(copy, tmp_path)
    assert result.returncode != 0, result.stdout
    assert "FAIL" in result.stdout


# guards of the whole-macro run

def fake_case(monkeypatch, tmp_path, names, columns):
    def simulate(template, folder, header, netlist, includes, data_name, temperatures=None):
        folder.mkdir(parents=True, exist_ok=True)
        lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
        (folder / data_name).write_text("\n".join(lines) + "\n")
        return characterise.Table(folder / data_name)

    temperature = characterise.CASE_TEMPERATURES
    monkeypatch.setattr(characterise, "run_model", lambda *arguments: "")
    monkeypatch.setattr(characterise, "read_sweep", lambda *arguments: SLOPE * (temperature + 273.15))
    monkeypatch.setattr(characterise, "simulate", simulate)
    transistors = characterise.whole_circuit(characterise.case_folder(tmp_path, 1.2, 0), "header", "cells", 1.2, 0,
                                             temperature)
    return characterise.supply_case(tmp_path, 1.2, 0, transistors, SLOPE)


def case_columns(load_drop, supply_current=35e-6):
    temperature = characterise.CASE_TEMPERATURES
    outn = np.full(temperature.size, 0.5)
    drops = np.full(temperature.size, 0.41)
    drops[-1] = load_drop
    return [temperature, outn + SLOPE * (temperature + 273.15) + 0.36e-3, outn, np.full(temperature.size, supply_current), drops]


CASE_NAMES = ["temp-sweep", "outp", "outn", "supply_current", "load_drop"]


def test_supply_case_guards_pass(monkeypatch, tmp_path):
    assert fake_case(monkeypatch, tmp_path, CASE_NAMES, case_columns(0.41)) == pytest.approx(1.0, rel=1e-6)


def test_supply_case_dead_tail(monkeypatch, tmp_path):
    with pytest.raises(characterise.FigureError, match="tail carries no current"):
        fake_case(monkeypatch, tmp_path, CASE_NAMES, case_columns(0.2))


def test_supply_case_references_dead(monkeypatch, tmp_path):
    with pytest.raises(characterise.FigureError, match="have not started"):
        fake_case(monkeypatch, tmp_path, CASE_NAMES, case_columns(0.41, 12e-6))


def test_supply_case_no_load_drop(monkeypatch, tmp_path):
    with pytest.raises(characterise.FigureError, match="no column load_drop"):
        fake_case(monkeypatch, tmp_path, CASE_NAMES[:-1], case_columns(0.41)[:-1])
