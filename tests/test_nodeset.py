# Tests of perlog/nodeset.py
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from perlog.measure import MeasureError  # noqa: E402
from perlog.nodeset import main, nodeset_lines, settled_nets  # noqa: E402
from test_measure import write_raw  # noqa: E402


def settled_raw(path, binary=True):
    # Three points; the last one holds the settled values
    t = np.array([0.0, 1e-3, 2e-3])
    variables = [("time", "time"), ("v(xdut.vc)", "voltage"), ("v(xdut.xdiv.c15a)", "voltage"),
                 ("v(xdut.xsc.xloop.xq24_01.xx)", "voltage"), ("v(vdd)", "voltage"),
                 ("v(iin)", "voltage"), ("i(vdd)", "current")]
    columns = [t, [0.0, 0.5, 0.862], [0.0, 0.9, 1.05], [0.0, 0.1, 0.2], [1.2, 1.2, 1.2],
               [0.0, 0.8, 0.893], [0.0, -2e-6, -2.5e-6]]
    write_raw(path, [("Transient Analysis (linearized)", variables, columns)], binary=binary)
    return path


@pytest.mark.parametrize("binary", [True, False])
def test_settled_nets_take_the_last_point_of_filter_nets(tmp_path, binary):
    print("reading a three-point transient")
    nets, vdd = settled_nets(settled_raw(tmp_path / "nodes.raw", binary))
    assert vdd == pytest.approx(1.2)
    assert nets == {"xdut.vc": pytest.approx(0.862), "xdut.xdiv.c15a": pytest.approx(1.05),
                    "iin": pytest.approx(0.893)}


def test_nets_near_the_supply_follow_vdd():
    lines = nodeset_lines({"xdut.vc": 0.862, "xdut.xdiv.c15a": 1.05}, vdd=1.2)
    assert lines == [".nodeset v(xdut.vc)=0.862 v(xdut.xdiv.c15a)={vdd-0.150}"]


def test_lines_continue_after_four_nets():
    nets = {f"xdut.n{i}": 0.1 * i for i in range(1, 7)}
    lines = nodeset_lines(nets, vdd=1.3)
    assert len(lines) == 2
    assert lines[0].startswith(".nodeset ") and lines[1].startswith("+ ")
    assert sum(line.count("v(") for line in lines) == 6


def test_zero_supply_is_refused():
    with pytest.raises(ValueError):
        nodeset_lines({"xdut.vc": 0.8}, vdd=0.0)


def test_missing_and_truncated_raw_fail(tmp_path):
    with pytest.raises(MeasureError):
        settled_nets(tmp_path / "absent.raw")
    raw = settled_raw(tmp_path / "nodes.raw")
    data = raw.read_bytes()
    raw.write_bytes(data[:-12])
    with pytest.raises(MeasureError):
        settled_nets(raw)


def test_raw_without_filter_nets_fails(tmp_path):
    raw = tmp_path / "other.raw"
    t = np.array([0.0, 1e-3])
    write_raw(raw, [("Transient Analysis", [("time", "time"), ("v(vdd)", "voltage")], [t, [1.2, 1.2]])])
    with pytest.raises(MeasureError):
        settled_nets(raw)


def test_raw_without_the_supply_fails(tmp_path):
    raw = tmp_path / "nosupply.raw"
    t = np.array([0.0, 1e-3])
    write_raw(raw, [("Transient Analysis", [("time", "time"), ("v(xdut.vc)", "voltage")], [t, [0.8, 0.86]])])
    with pytest.raises(MeasureError, match="v\\(vdd\\)"):
        settled_nets(raw)


def test_command_line_writes_the_card(tmp_path):
    out = tmp_path / "nodeset.spice"
    assert main([str(settled_raw(tmp_path / "nodes.raw")), "--corner", "slow_cold",
                 "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith("* Op starting guesses (generated")
    assert "at slow_cold and 1.2 V" in text
    assert "v(xdut.vc)=0.862" in text and "{vdd-0.150}" in text
    assert main([str(tmp_path / "absent.raw"), "--corner", "tt",
                 "--out", str(tmp_path / "x.spice")]) == 1
