"""Tests of the tester procedure, tester/trim.py, from the cases in
tests/cases/tester_trim.json: gain, offset, code to VIN and VIN to code for good
periods; a ValueError with a plain message, and a command line that exits 1 with it,
for bad ones. Run: make tester-test (python3 -m pytest -q tests/tester)."""
import json
import pathlib
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from tester import trim  # noqa: E402

CASES = json.loads((ROOT / "tests" / "cases" / "tester_trim.json").read_text())
SCRIPT = ROOT / "tester" / "trim.py"
REL = 1e-9


def cli(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


@pytest.mark.parametrize("case", CASES["good"], ids=lambda c: c["note"][:40])
def test_good(case):
    fit = trim.trim(case["period_0p2_s"], case["period_0p5_s"])
    assert fit.gain == pytest.approx(case["gain"], rel=REL)
    assert fit.offset == pytest.approx(case["offset"], rel=REL, abs=1e-9)
    for code, vin in case["code_to_vin"]:
        assert fit.vin(code) == pytest.approx(vin, rel=REL, abs=1e-12)
    for vin, code in case["vin_to_code"]:
        assert fit.code(vin) == pytest.approx(code, rel=REL)
        assert fit.vin(fit.code(vin)) == pytest.approx(float(vin), rel=REL)


@pytest.mark.parametrize("case", CASES["good"], ids=lambda c: c["note"][:40])
def test_good_command_line(case):
    args = [case["period_0p2_s"], case["period_0p5_s"]]
    for code, _ in case["code_to_vin"]:
        args += ["--code", code]
    for vin, _ in case["vin_to_code"]:
        args += ["--vin", vin]
    run = cli(*args)
    assert run.returncode == 0, run.stderr
    printed = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert float(printed["gain"].split()[0]) == pytest.approx(case["gain"], rel=1e-5)
    for code, vin in case["code_to_vin"]:
        assert float(printed[f"vin({code})"].split()[0]) == pytest.approx(vin, rel=1e-5, abs=1e-6)
    for vin, code in case["vin_to_code"]:
        assert float(printed[f"code({vin})"]) == pytest.approx(code, rel=1e-5)


@pytest.mark.parametrize("case", CASES["bad"], ids=lambda c: c["note"])
def test_bad(case):
    with pytest.raises(ValueError, match=case["error"]):
        trim.trim(case["period_0p2_s"], case["period_0p5_s"])


@pytest.mark.parametrize("case", CASES["bad"], ids=lambda c: c["note"])
def test_bad_command_line(case):
    run = cli(case["period_0p2_s"], case["period_0p5_s"])
    assert run.returncode == 1
    assert run.stdout == ""
    assert run.stderr.startswith("error: ") and case["error"] in run.stderr


def test_bad_code():
    fit = trim.trim(640e-9, 256e-9)
    for code in ("nan", "inf", "abc", None):
        with pytest.raises(ValueError, match="code is not"):
            fit.vin(code)
    run = cli(640e-9, 256e-9, "--code", "abc")
    assert run.returncode == 1 and "code is not a number" in run.stderr


def test_command_line_needs_two_periods():
    for args in ([], [640e-9], [640e-9, 256e-9, 100e-9], [640e-9, 256e-9, "--vin"]):
        run = cli(*args)
        assert run.returncode == 1 and run.stderr.startswith("error: ")


@pytest.mark.parametrize("case", CASES["rises"]["good"], ids=lambda c: c["note"][:40])
def test_rises(case):
    assert trim.period_from_rises(case["rises_s"]) == pytest.approx(case["period_s"], rel=REL)


@pytest.mark.parametrize("case", CASES["rises"]["bad"], ids=lambda c: c["note"])
def test_rises_bad(case):
    with pytest.raises(ValueError, match=case["error"]):
        trim.period_from_rises(case["rises_s"])
