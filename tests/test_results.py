import hashlib
import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "results"

spec = importlib.util.spec_from_file_location("results", ROOT / "doc" / "results.py")
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)


def render(run=CASES / "run"):
    return results.render(run, CASES / "signoff", CASES / "signoff" / "pending", "build/signoff")


def row(text, name):
    """The cells of one list-table row, from its name to the next row."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f"   * - ``{name}``"))
    cells = []
    for line in lines[start + 1:]:
        if not line.startswith("     - "):
            break
        cells.append(line[len("     - "):])
    return cells


def test_known_table():
    text = render()
    assert "made from commit abc1234" in text
    assert "demo FAIL" in text
    assert row(text, "gain") == ["9.8 to 10.2 V/V", "10.11", "10.31", "schematic, pixel extracted",
                                 "unmet, listed as open"]
    assert row(text, "sigma") == ["at most 1 %", "0.1605 (sigma of 16 samples)", "",
                                  "schematic, pixel extracted", "met"]
    assert row(text, "noise_low")[-1] == "met (stretch)"
    assert row(text, "slack") == ["at least 0 ns", "347.2", "", "logic", "met"]


def test_failed_checks_and_pending_are_listed():
    text = render()
    assert "no item of spec:gain went from pass to fail" in text
    assert "10.31 V/V (at least 9.8, at most 10.2) at slow_cold" in text
    assert "the model is not built" in text


def test_garbled_values_fail(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    values = tmp_path / "run" / "demo" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("10.31", "ten"))
    with pytest.raises(ValueError, match="not a number"):
        render(tmp_path / "run")
    values.write_text("row,value\ngain,10\n")
    with pytest.raises(ValueError, match="header"):
        render(tmp_path / "run")


def test_missing_report_fails(tmp_path):
    shutil.copytree(CASES / "run", tmp_path / "run")
    (tmp_path / "run" / "demo" / "report.json").unlink()
    with pytest.raises(FileNotFoundError):
        render(tmp_path / "run")


def test_commit_found_from_input_hashes():
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                          check=True).stdout.strip()
    shown = subprocess.run(["git", "show", "HEAD:Makefile"], cwd=ROOT, capture_output=True, check=True).stdout
    digest = hashlib.sha256(shown).hexdigest()
    assert head in results.matching_commits({"benches/../Makefile": digest})
    assert results.matching_commits({"Makefile": "0" * 64}) == []
    assert results.matching_commits({"build/xschem/pixel.spice": digest}) == []


def test_many_values_give_their_range_in_either_order():
    entries = [(f"tt sample {index}", value, "mV", "schematic") for index, value in enumerate([65.1, 202.9, 90.0, 120.0])]
    assert results.cell(entries) == "65.1 to 202.9 (4 values)"
    assert results.cell(entries[::-1]) == "65.1 to 202.9 (4 values)"
    assert results.cell(entries[:2]) == "65.1, 202.9"
