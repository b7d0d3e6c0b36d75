"""Tests of perlog/datasheet.py on a hand-written values.csv"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from perlog.datasheet import (  # noqa: E402
    BEGIN, END, NOT_MEASURED, DatasheetError, load_config, read_values, rewrite, run_label,
    table,
)

CASES = ROOT / "tests" / "cases"
CONFIG = "tests/cases/datasheet.toml"
VALUES = CASES / "datasheet_values.csv"
GOOD = VALUES.read_text().splitlines()
DOCUMENT = f"# Test datasheet\n\nText before.\n\n{BEGIN}\nold table\n{END}\n\nText after.\n"


def lines_of(values_path=VALUES, config=CONFIG):
    corners, rows, layouts = load_config(config, ROOT)
    _, lines = table(rows, read_values(values_path), corners, layouts, "values.csv")
    return {cells["row"]: cells for cells in lines}


def cli(*args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    return subprocess.run([sys.executable, "-m", "perlog.datasheet", *map(str, args)],
                          cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60, check=False)


# ---------------------------------------------------------------------------
# figures of a row
# ---------------------------------------------------------------------------

def test_min_and_max_in_both_orders():
    lines = lines_of()
    # gain_error: least first in the file, greatest last
    assert (lines["gain_error"]["min"], lines["gain_error"]["typ"],
            lines["gain_error"]["max"]) == ("0.200", "0.500", "0.900")
    # margin: greatest first, least last
    assert (lines["margin"]["min"], lines["margin"]["typ"],
            lines["margin"]["max"]) == ("47.0", "50.0", "61.0")


def test_typical_of_a_temperature_sweep_is_its_own_temperature():
    cells = lines_of()["fc_temperature"]
    assert (cells["min"], cells["typ"], cells["max"]) == ("1.51", "1.60", "1.66")
    assert cells["limit"] == "1.45 to 1.75"


def test_worst_sample_against_the_limit():
    lines = lines_of()
    # a max limit takes the largest sample, a min limit the smallest
    assert lines["floor_mismatch"]["samples"] == "1.52 (4 at slow_cold)"
    assert lines["floor_mismatch"]["typ"] == "-"
    assert lines["floor_mismatch"]["complete"]
    # sample 2 is missing: the row says so and is not complete
    top = lines["top_mismatch"]
    assert top["samples"] == "12.9 (3 of 4 at fast_hot)"
    assert not top["complete"] and top["run"].endswith("3 of 4 points")


def test_missing_row_is_not_measured():
    lines = lines_of()
    for name in ("offset", "model_thd"):
        cells = lines[name]
        assert not cells["measured"]
        assert cells["typ"] == NOT_MEASURED
        assert {cells["min"], cells["max"], cells["samples"]} == {"-"}
    # the table line carries no figure for it
    corners, rows, layouts = load_config(CONFIG, ROOT)
    text, _ = table(rows, read_values(VALUES), corners, layouts, "values.csv")
    line = next(row for row in text.splitlines() if "`offset`" in row)
    assert NOT_MEASURED in line and "pass" not in line.lower() and "met" not in line


def test_run_labels(tmp_path):
    lines = lines_of()
    assert lines["gain_error"]["run"] == "func bench, extracted loops"
    assert lines["boost_signal"]["run"] == "thd bench, extracted loops"
    assert lines["model_thd"]["run"] == "model bench, model"
    assert run_label({"figure": "model_fit.cosh_departure_rest_pct"},
                     ["split_loop", "div_loop"]) == "model_fit bench, model"
    assert run_label({"figure": "tune.fc_min_khz"}, ["ptat"]) == "tune bench, extracted ptat"
    # the same limits with no layout: schematic
    plain = tmp_path / "plain.toml"
    plain.write_text(f'include = "{CASES / "datasheet.limits.toml"}"\n')
    values = tmp_path / "values.csv"
    values.write_text("".join(line + "\n" for line in GOOD if not line.startswith("boost_")))
    lines = lines_of(values, plain)
    assert lines["gain_error"]["run"] == "func bench, schematic"
    assert lines["model_thd"]["run"] == "model bench, model"


def test_limits_and_stretch():
    lines = lines_of()
    assert lines["gain_error"]["limit"] == "max 1"
    assert lines["margin"]["limit"] == "min 45"
    assert lines["range_stretch"]["limit"] == "min 72 (stretch goal)"


# ---------------------------------------------------------------------------
# garbled values
# ---------------------------------------------------------------------------

GARBLES = {
    "four_fields": GOOD[:2] + ["gain_error,tt,0.5,dB"] + GOOD[3:],
    "six_fields": GOOD[:2] + ["gain_error,tt,0.5,dB,schematic,x"] + GOOD[3:],
    "not_a_number": [line.replace(",0.5,", ",0.5x,") for line in GOOD],
    "nan": [line.replace(",0.5,", ",nan,") for line in GOOD],
    "no_header": GOOD[1:],
    "bad_header": ["row,where,value,netlist,unit"] + GOOD[1:],
    "repeated_place": GOOD + [GOOD[2]],
    "unknown_corner": [line.replace("gain_error,tt,", "gain_error,typ,") for line in GOOD],
    "corner_outside_the_row": GOOD + ["fc_temperature,slow_cold temp=0,1.7,kHz,schematic"],
    "sample_past_the_count": GOOD + ["floor_mismatch,slow_cold sample 5,1.2,kHz,schematic"],
    "unknown_row": GOOD + ["gain_eror,tt,0.5,dB,schematic"],
    "wrong_unit": [line.replace("gain_error,tt,0.5,dB", "gain_error,tt,0.5,mdB")
                   for line in GOOD],
    "empty_row": GOOD + [",tt,0.5,dB,schematic"],
    "binary": None,
}


@pytest.mark.parametrize("name", sorted(GARBLES))
def test_garbled_values_fail(tmp_path, name):
    path = tmp_path / "values.csv"
    if GARBLES[name] is None:
        path.write_bytes(VALUES.read_bytes()[:60] + b"\xff\xfe\x00" + VALUES.read_bytes()[60:])
    else:
        assert GARBLES[name] != GOOD
        path.write_text("\n".join(GARBLES[name]) + "\n")
    with pytest.raises(DatasheetError):
        lines_of(path)


def test_command_line_fails_and_leaves_the_document(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(DOCUMENT)
    bad = tmp_path / "values.csv"
    bad.write_text("\n".join(GARBLES["not_a_number"]) + "\n")
    proc = cli(bad, "--config", CONFIG, "--doc", document)
    assert proc.returncode == 1 and "failed" in proc.stderr
    assert document.read_text() == DOCUMENT
    proc = cli(tmp_path / "missing.csv", "--config", CONFIG, "--doc", document)
    assert proc.returncode == 1 and document.read_text() == DOCUMENT


# ---------------------------------------------------------------------------
# the document
# ---------------------------------------------------------------------------

def test_command_line_rewrites_between_the_markers(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(DOCUMENT)
    proc = cli(VALUES, "--config", CONFIG, "--doc", document)
    assert proc.returncode == 0, proc.stderr
    assert "offset: not measured" in proc.stdout
    assert "top_mismatch: incomplete" in proc.stdout
    text = document.read_text()
    head, _, rest = text.partition(BEGIN)
    body, _, tail = rest.partition(END)
    assert head == DOCUMENT.partition(BEGIN)[0] and tail == DOCUMENT.partition(END)[2]
    assert "old table" not in body
    assert "generated by `make datasheet`" in body
    assert body.count("\n| ") == 1 + 9                        # heading, nine rows
    # a second run gives the same document
    assert cli(VALUES, "--config", CONFIG, "--doc", document).returncode == 0
    assert document.read_text() == text


@pytest.mark.parametrize("document", [
    "no markers\n",
    f"{BEGIN}\nonly the first\n",
    f"{END}\nreversed\n{BEGIN}\n",
    f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n",
])
def test_markers_must_be_there_once(document):
    with pytest.raises(DatasheetError):
        rewrite(document, f"{BEGIN}\nnew\n{END}")


def test_project_configuration_and_datasheet():
    corners, rows, layouts = load_config("signoff/perlog.toml", ROOT)
    assert list(corners) == ["tt", "slow_cold", "fast_hot"]
    assert sorted(layouts) == ["div_loop", "sinh_loop", "split_loop"]
    names = [row["name"] for row in rows]
    assert "dynamic_range" in names and "boost_signal" in names
    text = (ROOT / "doc" / "datasheet.md").read_text()
    assert text.count(BEGIN) == 1 and text.count(END) == 1
    assert text.index(BEGIN) < text.index(END)


def test_samples_without_corners_run_at_tt_only():
    from perlog.datasheet import expected_points
    print("mismatch row with no corners: tt samples only", flush=True)
    corners = {"tt": {}, "slow_cold": {}, "fast_hot": {}}
    points = expected_points({"samples": 3}, corners)
    assert [p[:2] for p in points] == [("tt", 1), ("tt", 2), ("tt", 3)]
    points = expected_points({"samples": 2, "corners": ["fast_hot"]}, corners)
    assert {p[0] for p in points} == {"fast_hot"}
    assert len(expected_points({}, corners)) == 3
