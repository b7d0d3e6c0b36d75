"""Tests of the long records and plots"""

import json
import math
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from perlog import plots, records  # noqa: E402
from perlog.records import (  # noqa: E402
    RecordError, amplitude_at_limit, crossing, noise_rms, tone_rms, worst_corner,
)

CORNERS = ("tt", "slow_cold", "fast_hot")


def first_order(t, iin, fc):
    """y' = 2 pi fc (x - y), x linear between samples: exact step"""
    w = 2 * math.pi * fc
    y = np.zeros(len(t))
    for k in range(1, len(t)):
        dt = t[k] - t[k - 1]
        m = (iin[k] - iin[k - 1]) / dt
        y[k] = iin[k] - m / w + math.exp(-w * dt) * (y[k - 1] - iin[k - 1] + m / w)
    return y


def fake_model(top=173e-9, density=1e-24):
    """THD 2% (a/top)^2, a flat noise density, an ideal low-pass; class A has
    four times the THD and the noise power"""
    def tuned(p, fc):
        return dict(p, fc=fc)

    return SimpleNamespace(
        load_params=lambda path: json.loads(Path(path).read_text()),
        tuned=tuned,
        simulate=lambda p, t, iin: {"iout": first_order(t, iin, p["fc"])},
        thd_pct=lambda p, a, f0=1000.0, fc=1600.0: 2.0 * (a / top) ** 2 * p.get("scale", 1.0),
        noise_psd=lambda p, f, fc=1600.0: (np.full(np.shape(f), density) * p.get("scale", 1.0), {}),
        class_a_params=lambda p: dict(p, scale=4.0),
    )


def write_params(folder, corners=CORNERS, text='{"fc": 1600}'):
    for corner in corners:
        path = folder / "model" / "spec" / "model" / corner / "model_params.json"
        path.parent.mkdir(parents=True)
        path.write_text(text)


# known answers

def test_noise_rms_of_a_lowpassed_density():
    s0, fc = 3e-25, 1600.0
    got = noise_rms(lambda f: s0 / (1 + (f / fc) ** 2))
    assert got == pytest.approx(math.sqrt(s0 * fc * (math.atan(8000 / fc) - math.atan(100 / fc))), rel=1e-4)


def test_tone_rms_of_a_lowpass_removes_the_mean():
    got = tone_rms(lambda t, i: {"iout": first_order(t, i, 1600.0) + 3e-9}, 120e-9, fc=1600.0)
    assert got == pytest.approx(120e-9 / math.sqrt(2) / math.sqrt(1 + (1000 / 1600) ** 2), rel=1e-3)


def test_amplitude_at_limit_extends_the_sweep():
    got, points = amplitude_at_limit(lambda a: 2.0 * (a / 1.3e-6) ** 3, [500e-9, 10e-9])
    assert got == pytest.approx(1.3e-6, rel=1e-3)
    assert [p[0] for p in points] == [10e-9, 500e-9, 1e-6, 2e-6]
    with pytest.raises(RecordError, match="stays"):
        amplitude_at_limit(lambda a: 0.0, [10e-9, 500e-9])


def test_range_of_a_synthetic_model(tmp_path):
    write_params(tmp_path)
    book, meta = records.collect(tmp_path, fake_model())
    ab = book.get("tt: dynamic range at 1.6 kHz, class AB")
    a = book.get("tt: dynamic range at 1.6 kHz, class A")
    noise = math.sqrt(1e-24 * 7900)
    gain = 1 / math.sqrt(1 + (1000 / 1600) ** 2)
    assert ab["top_amplitude"] == pytest.approx(173e-9, rel=1e-3)
    assert ab["range_db"] == pytest.approx(20 * math.log10(173e-9 / math.sqrt(2) * gain / noise), abs=0.01)
    assert a["top_amplitude"] == pytest.approx(173e-9 / 2, rel=1e-3)
    assert ab["range_db"] - a["range_db"] == pytest.approx(20 * math.log10(2) + 10 * math.log10(4), abs=0.01)
    assert set(meta["params"]) == set(CORNERS)


def test_noise_of_the_ideal_section():
    from perlog import model
    q = 1.602176634e-19
    params = model.ideal_params()
    i_q, i_r, vt = params["i_q"], params["i_r"], params["vt"]
    i_n = 2 * math.pi * 1600 * vt * 50e-12

    # input node and divider outputs low-passed, output copies flat
    lowpassed = 4 * q * (i_q + i_r) + 4 * q * (i_n * i_q / (2 * i_r)) * (2 * i_r / i_n) ** 2
    flat = 4 * q * i_r
    want = math.sqrt(lowpassed * 1600 * (math.atan(8000 / 1600) - math.atan(100 / 1600)) + flat * 7900)
    assert noise_rms(lambda f: model.noise_psd(params, f, fc=1600.0)[0]) == pytest.approx(want, rel=1e-4)


# worst picks in both orders

def test_crossing_in_both_orders():
    amps = [50e-9, 100e-9, 200e-9, 400e-9]
    thds = [0.5, 1.0, 4.0, 9.0]
    up = crossing(amps, thds)
    assert up == crossing(amps[::-1], thds[::-1])
    assert up[:2] == (100e-9, 200e-9)
    assert up[2] == pytest.approx(100e-9 * 2 ** 0.5, rel=1e-9)


def test_worst_corner_in_both_orders():
    assert worst_corner({"tt": 70.2, "slow_cold": 66.1, "fast_hot": 68.0}) == ("slow_cold", 66.1)
    assert worst_corner({"fast_hot": 68.0, "slow_cold": 66.1, "tt": 70.2}) == ("slow_cold", 66.1)
    with pytest.raises(RecordError):
        worst_corner({})


# missing and garbled inputs

def test_missing_parameter_file_fails(tmp_path):
    write_params(tmp_path, corners=("tt", "fast_hot"))
    book, meta = records.collect(tmp_path, fake_model())
    failed = dict(book.failures())
    assert "no **/slow_cold/model_params.json" in failed["slow_cold: model parameters"]
    assert "noise_src.raw" in failed["tt: integrated noise, model against transistors"]
    text = records.page(book, meta)
    assert "| slow_cold: model parameters |" in text
    assert "No record failed." not in text


def test_garbled_parameter_file_fails_with_the_model(tmp_path):
    from perlog import model
    write_params(tmp_path, corners=("tt",), text='{"c": 5e-11, ')
    book, _ = records.collect(tmp_path, model)
    assert "tt: load parameters" in dict(book.failures())


def test_garbled_transistor_spectrum_fails(tmp_path):
    raw = tmp_path / "noise_spectrum" / "spec" / "noise_spectrum" / "tt" / "noise_spectrum.raw"
    raw.parent.mkdir(parents=True)
    raw.write_bytes(b"Title: x\nPlotname: Noise Spectral Density Curves\nNo. Variables: two\n")
    with pytest.raises(RecordError, match="noise_spectrum deck"):
        records.transistor_spectrum(tmp_path / "noise_spectrum")


def test_sweep_log_with_one_figure_fails(tmp_path):
    log = tmp_path / "spec" / "fc_sweep" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    log.write_text("fc_0n_khz = 1.07\nITUNE 2 nA: no fc, the op failed its check\nfc_5n = 1.2\n")
    with pytest.raises(plots.PlotError, match="fewer than two"):
        plots.fc_sweep(tmp_path, "tt")


def test_no_runs_write_every_record_as_failed(tmp_path):
    page, data = tmp_path / "records.md", tmp_path / "records.json"
    assert records.main(["--runs", str(tmp_path / "none"), "--out", str(page), "--data", str(data)]) == 1
    entries = json.loads(data.read_text())["records"]
    assert not entries["tt: model parameters"]["ok"]
    assert "no model parameters at tt" in entries["tt: noise spectrum, model against transistors"]["reason"]
    text = page.read_text()
    assert "| tt: model parameters |" in text

    # the page again from the data alone
    assert records.main(["--page-only", "--out", str(page), "--data", str(data)]) == 1
    assert page.read_text() == text
