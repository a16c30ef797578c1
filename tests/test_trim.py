import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import trim  # noqa: E402
from trim import TrimError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim"
LINE = (377.91e-6, 97.790e-3)
# 377.91 uV/C x 37 C + 97.790 mV
TARGET = 0.11177267


def table_reader(outputs, visited):
    def read(code):
        visited.append(code)
        return outputs[code]
    return read


def rising():
    return trim.read_code_table(CASES / "rising.txt")


# the search on a table whose output rises 1 mV a code from 100 mV
def test_search_takes_the_nearer_code_above_the_target():
    visited = []
    result = trim.search_code(table_reader(rising(), visited), 0.1057)
    assert result.code == 6
    assert result.in_range
    assert result.step == pytest.approx(1e-3)
    assert visited[0] == trim.NOMINAL_CODE
    assert len(set(visited)) <= 5


def test_search_takes_the_nearer_code_below_the_target():
    assert trim.search_code(table_reader(rising(), []), 0.1053).code == 5


def test_error_that_changes_sign_between_neighbours():
    # code 10 reads 0.4 mV under the target and code 11 0.6 mV over it
    result = trim.search_code(table_reader(rising(), []), 0.1104)
    assert result.code == 10
    assert result.outputs[10] - 0.1104 < 0 < result.outputs[11] - 0.1104


def test_best_code_at_each_end():
    low = trim.search_code(table_reader(rising(), []), 0.0996)
    high = trim.search_code(table_reader(rising(), []), 0.1154)
    assert (low.code, low.in_range) == (0, True)
    assert (high.code, high.in_range) == (15, True)


def test_sample_that_no_code_brings_within_a_step():
    below = trim.search_code(table_reader(rising(), []), 0.090)
    above = trim.search_code(table_reader(rising(), []), 0.130)
    assert (below.code, below.in_range) == (0, False)
    assert (above.code, above.in_range) == (15, False)


def test_search_visits_about_four_points():
    for target in np.linspace(0.0995, 0.1155, 33):
        visited = []
        trim.search_code(table_reader(rising(), visited), target)
        assert 4 <= len(visited) <= 6


def test_output_that_falls_with_the_code_fails():
    with pytest.raises(TrimError, match="falls"):
        trim.search_code(table_reader(trim.read_code_table(CASES / "falling.txt"), []), 0.1082)


def test_missing_code_output_fails():
    outputs = rising()
    outputs[8] = float("nan")
    with pytest.raises(TrimError, match="code 8"):
        trim.search_code(table_reader(outputs, []), 0.105)


# the table of points
def test_table_keeps_only_the_trim_point():
    outputs = rising()
    assert len(outputs) == 16
    assert outputs[8] == pytest.approx(0.108)


# a missing or garbled table of points or result file fails
@pytest.mark.parametrize("reader, name, message", [
    (trim.read_code_table, "missing_table.txt", "missing"),
    (trim.read_code_table, "garbled_table.txt", "line 3"),
    (trim.read_code_table, "conflicting_table.txt", "two outputs"),
    (trim.read_code_table, "headless_table.txt", "header"),
    (trim.read_figures, "missing_result.txt", "missing"),
    (trim.read_figures, "garbled_result.txt", "not a number"),
    (trim.read_figures, "short_result.txt", "full_error_c"),
    (trim.read_figures, "nan_result.txt", "nan"),
])
def test_bad_input_fails(reader, name, message):
    with pytest.raises(TrimError, match=message):
        reader(CASES / name)


def test_code_bits_put_bit_zero_first():
    assert trim.code_bits(1) == [1, 0, 0, 0]
    assert trim.code_bits(8) == [0, 0, 0, 1]
    assert trim.code_bits(6) == [0, 1, 1, 0]
    with pytest.raises(TrimError):
        trim.code_bits(16)


# the worst error keeps its sign, whichever order the values come in
def test_largest_error_in_both_orders():
    temperature = np.array([30.0, 45.0])
    assert trim.largest_error(temperature, np.array([-0.08, 0.05]), (30, 45))[0] == pytest.approx(-0.08)
    assert trim.largest_error(temperature, np.array([0.05, -0.08]), (30, 45))[0] == pytest.approx(-0.08)
    assert trim.largest_error(temperature, np.array([0.08, -0.05]), (30, 45)) == (pytest.approx(0.08), 30.0)


def test_largest_error_stays_inside_its_window():
    temperature = np.array([0.0, 30.0, 37.0, 45.0, 70.0])
    error = np.array([0.9, 0.02, 0.0, -0.03, -0.7])
    assert trim.largest_error(temperature, error, (30, 45))[0] == pytest.approx(-0.03)
    assert trim.largest_error(temperature, error, (0, 70))[0] == pytest.approx(0.9)


def test_readings_short_of_the_window_fail():
    with pytest.raises(TrimError, match="cover"):
        trim.largest_error(np.array([30.0, 40.0]), np.array([0.0, 0.1]), (30, 45))


def test_split_error_into_line_and_parabola():
    temperature = np.arange(0.0, 71.0, 5.0)
    error = 0.002 * (temperature - 37) + 0.0003 * (temperature - 37) ** 2
    straight, bend = trim.split_error(temperature, error, 45.0)
    assert straight == pytest.approx(0.016)
    assert bend == pytest.approx(0.0192)


# figures of a sample, worked by hand
def line_output(temperature, gain=1.0, offset=0.0):
    return gain * (LINE[0] * np.asarray(temperature) + LINE[1]) + offset


def readings(gain=1.0, offset=0.0):
    full = np.append(np.arange(0.0, 71.0, 5.0), 37.0)
    full.sort()
    skin = np.arange(30.0, 46.0, 1.0)
    return {supply: (temperature, line_output(temperature, gain, offset))
            for supply, temperature in ((1.2, full), (1.08, skin), (1.32, skin))}


def test_gain_error_alone_trims_out():
    search = trim.Search(8, {7: line_output(37, 1.002) - 1e-3, 8: line_output(37, 1.002)}, 1e-3, True)
    figures = trim.sample_figures(search, readings(gain=1.002), LINE)
    # 0.2 % high at 37 C reads 0.002 x 111.77 mV / 377.91 uV/C high
    assert figures["untrimmed_error_c"] == pytest.approx(0.5915, abs=1e-3)
    assert figures["correction_pct"] == pytest.approx(100 * (1 / 1.002 - 1))
    for name in trim.ERROR_FIGURES:
        assert figures[name] == pytest.approx(0.0, abs=1e-9)


def test_output_offset_leaves_a_straight_error():
    # 1 mV over the line: g = 111.7727 / 112.7727 = 0.991133, and the error at 45 C is
    # (g - 1)(45 + 258.770) + g x 1 mV / 377.91 uV/C = -2.69361 + 2.62266 = -0.0710 C
    search = trim.Search(8, {8: line_output(37) + 1e-3, 9: line_output(37) + 2e-3}, 1e-3, True)
    figures = trim.sample_figures(search, readings(offset=1e-3), LINE)
    assert figures["skin_error_c"] == pytest.approx(-0.0710, abs=2e-4)
    assert figures["correction_pct"] == pytest.approx(-0.8867, abs=1e-3)
    assert figures["straight_part_c"] == pytest.approx(-0.0710, abs=2e-4)
    assert figures["curvature_part_c"] == pytest.approx(0.0, abs=1e-6)
    # at 0 C: -0.008867 x 258.770 + 2.62266 = +0.3281 C
    assert figures["full_error_c"] == pytest.approx(0.3281, abs=5e-4)


def test_supply_ends_read_with_the_trim_of_the_trim_supply():
    search = trim.Search(8, {8: line_output(37), 9: line_output(37) + 1e-3}, 1e-3, True)
    sample = readings()
    temperature, output = sample[1.08]
    sample[1.08] = (temperature, output - 0.5e-3)
    figures = trim.sample_figures(search, sample, LINE)
    # 0.5 mV low at 1.08 V reads 1.323 C low, and the trim supply reads true
    assert figures["skin_error_1v08_c"] == pytest.approx(-1.323, abs=1e-3)
    assert figures["skin_error_1v32_c"] == pytest.approx(0.0, abs=1e-9)
    assert figures["skin_error_c"] == pytest.approx(0.0, abs=1e-9)


def test_readings_missing_a_supply_fail():
    search = trim.Search(8, {8: line_output(37), 9: line_output(37) + 1e-3}, 1e-3, True)
    sample = readings()
    del sample[1.32]
    with pytest.raises(TrimError, match="1.32"):
        trim.sample_figures(search, sample, LINE)


# the printout of ngspice
def test_failed_printout_fails():
    with pytest.raises(TrimError, match="timestep too small"):
        trim.check_printout((CASES / "failed_printout.txt").read_text().splitlines(), "dc temp 37 37 1")


def test_converged_printout_passes():
    trim.check_printout((CASES / "converged_printout.txt").read_text().splitlines(), "dc temp 37 37 1")


# the result file of a sample
def test_result_file_reads_back():
    figures = trim.read_figures(CASES / "good_result.txt")
    assert figures["code"] == 7
    assert figures["skin_error_c"] == pytest.approx(-0.05)


def test_figures_format_and_read_back(tmp_path):
    figures = trim.read_figures(CASES / "good_result.txt")
    figures["code"] = int(figures["code"])
    figures["in_range"] = int(figures["in_range"])
    figures["fallbacks"] = int(figures["fallbacks"])
    (tmp_path / "trim.txt").write_text("\n".join(trim.format_figures(figures)) + "\n")
    assert trim.read_figures(tmp_path / "trim.txt") == figures


# statistics and the record
def sample_figures(skin):
    figures = trim.read_figures(CASES / "good_result.txt")
    figures["skin_error_c"] = skin
    return figures


def test_statistics_known_answer():
    rows = trim.statistics([sample_figures(value) for value in (0.05, -0.15, 0.1, 0.02)])
    mean, sigma, largest, share = rows["skin_error_c"]
    assert mean == pytest.approx(0.005)
    assert sigma == pytest.approx(np.std([0.05, -0.15, 0.1, 0.02], ddof=1))
    assert largest == pytest.approx(0.15)
    assert share == pytest.approx(0.75)
    assert rows["correction_pct"][3] is None


def test_statistics_of_one_sample_fail():
    with pytest.raises(TrimError, match="two or more"):
        trim.statistics([sample_figures(0.0)])


def make_run(folder, corner, samples):
    run = folder / corner / "spec" / "trim"
    for name, result in samples:
        sample = run / name
        sample.mkdir(parents=True)
        if result is None:
            continue
        if result == "failed":
            (sample / trim.FAILURE).write_text("ngspice ran past 135 s on 'dc temp 37 37 1'\n")
            continue
        (sample / trim.RESULT).write_text((CASES / result).read_text())
        (sample / trim.POINTS).write_text((CASES / "rising.txt").read_text())


def test_record_lists_every_sample_and_its_failures(tmp_path):
    make_run(tmp_path, "typical", [("typical_sample_1", "good_result.txt"), ("typical_sample_2", "good_result.txt"),
                                   ("typical_sample_3", "failed"), ("typical_sample_4", None)])
    (tmp_path / trim.RUNS).write_text("typical 4 4004 8 600 1\n")
    record = tmp_path / "record.txt"
    assert trim.main(["trim.py", "record", "abc1234", str(record), str(tmp_path)], {}) == 1
    text = record.read_text()
    assert "on commit abc1234." in text
    assert "--corner typical --samples 4 --seed 4004 -j 8: 600 s, exit 1" in text
    assert "typical: 2 of 4 samples gave figures" in text
    assert "typical_sample_3 FAILED: ngspice ran past 135 s" in text
    assert "typical_sample_4 FAILED: no result" in text
    assert "16 to 16 operating points a search" in text


def test_record_of_a_garbled_sample_fails(tmp_path):
    make_run(tmp_path, "typical", [("typical_sample_1", "good_result.txt"), ("typical_sample_2", "garbled_result.txt")])
    (tmp_path / trim.RUNS).write_text("typical 2 4004 8 600 0\n")
    record = tmp_path / "record.txt"
    assert trim.main(["trim.py", "record", "abc1234", str(record), str(tmp_path)], {}) == 1
    assert "FAILED: garbled_result.txt" not in record.read_text()
    assert "FAILED: trim.txt line 7" in record.read_text()


@pytest.mark.parametrize("text", ["", "typical 4 4004 8 600\n", "typical four 4004 8 600 0\n"])
def test_garbled_run_list_fails(tmp_path, text):
    (tmp_path / trim.RUNS).write_text(text)
    with pytest.raises(TrimError):
        trim.read_runs(tmp_path)


def test_bench_without_its_environment_fails(tmp_path, capsys):
    assert trim.main(["trim.py"], {"SIGNOFF_DIR": str(tmp_path)}) == 1
    assert "not set" in capsys.readouterr().out
    assert "not set" in (tmp_path / trim.FAILURE).read_text()
