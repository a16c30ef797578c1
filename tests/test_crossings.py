import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "crossings"
SCRIPT = ROOT / "benches" / "crossings.py"
LIMITS = ROOT / "signoff" / "tsense.limits.toml"

spec = importlib.util.spec_from_file_location("crossings", SCRIPT)
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)
RunError = crossings.RunError


def run(*arguments):
    done = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, arguments)], cwd=ROOT, capture_output=True, text=True, timeout=30
    )
    return done.returncode, done.stdout.splitlines()


def test_figures_and_verdicts():
    figures, verdicts = crossings.read_run(CASES / "gain" / "ss_1v08_0c_wcs.log", "gain", "ss_1v08_0c_wcs")
    assert figures["gain_error_pct"] == pytest.approx(-1.0764)
    assert figures["pair_margin_v"] == pytest.approx(0.10092)
    assert len(figures) == 8
    assert verdicts == {"gain": "met on the schematic", "gain_reference": "missed on the schematic"}


def test_stopped_run():
    with pytest.raises(RunError, match="Timestep too small"):
        crossings.read_run(CASES / "enable" / "ff_1v08_70c_wcs.log", "enable", "ff_1v08_70c_wcs")


def test_other_corner_in_printout():
    with pytest.raises(RunError, match="0 runs"):
        crossings.read_run(CASES / "gain" / "ss_1v08_0c_wcs.log", "gain", "ss_1v08_0c_bcs")


@pytest.mark.parametrize(
    "text",
    ["", "SIGNOFF ERROR: no such bench\n", "gain c temp=0.0: gain_error_pct=abc\n",
     "gain c temp=0.0: gain_error_pct=1\ngain c temp=0.0: gain_error_pct=1\n"],
)
def test_garbled_printout(tmp_path, text):
    path = tmp_path / "c.log"
    path.write_text(text)
    with pytest.raises(RunError):
        crossings.read_run(path, "gain", "c")


def test_rows_at_named_corners():
    assert crossings.rows_at_named_corners(LIMITS) >= {"function_typical", "gain_reference", "supply_current"}
    assert "gain" not in crossings.rows_at_named_corners(LIMITS)


def test_table_leaves_out_rows_at_named_corners():
    status, lines = run(LIMITS, CASES / "gain" / "ss_1v08_0c_wcs.log")
    assert status == 0
    assert lines == [
        "gain     ss_1v08_0c_wcs   pair_margin_v=0.1009 pair8_margin_v=0.2094 load1_margin_v=0.2725 "
        "load8_margin_v=0.2394 tail_margin_v=0.2013 mirror_margin_v=0.1824 pair_gm_ut_over_id=0.5248 "
        "gain_error_pct=-1.076  [gain met on the schematic]"
    ]


def test_table_fails_on_a_stopped_run():
    status, lines = run(LIMITS, CASES / "gain" / "ss_1v08_0c_wcs.log", CASES / "enable" / "ff_1v08_70c_wcs.log")
    assert status == 1
    assert lines[1].startswith("enable   ff_1v08_70c_wcs  FAILED: ngspice: doAnalyses: TRAN:  Timestep too small")
    assert lines[-1] == "error: 1 of 2 runs gave no figures"


@pytest.mark.parametrize("arguments", [[], [LIMITS], ["nokit.limits.toml", CASES / "gain" / "ss_1v08_0c_wcs.log"]])
def test_table_fails_without_input(arguments):
    status, _ = run(*arguments)
    assert status == 1


def test_table_fails_on_a_missing_printout(tmp_path):
    status, lines = run(LIMITS, tmp_path / "gain" / "c.log")
    assert status == 1
    assert "FAILED: no printout" in lines[0]
