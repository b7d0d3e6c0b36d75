"""Tests of perlog/model.py"""

import copy
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

from perlog import measure, model  # noqa: E402
from perlog.model import ModelError  # noqa: E402
from test_measure import write_raw  # noqa: E402

FC = 1600.0


def dc_plot(scale_name, scale, **vectors):
    names = [(scale_name, "voltage")] + [(k, "current") for k in vectors]
    return ("DC transfer characteristic", names, [scale] + list(vectors.values()))


# ---------------------------------------------------------------------------
# the ideal section: a first-order low-pass with no distortion
# ---------------------------------------------------------------------------

def test_ideal_corner_is_in_over_2_pi_vt_c():
    params = model.ideal_params(FC)
    expected = params["i_n"] / (2 * math.pi * params["vt_sinh"] * params["c"])
    assert expected == pytest.approx(FC, rel=1e-12)
    assert model.corner_hz(params) == pytest.approx(expected, rel=1e-6)


def test_ideal_response_is_exactly_first_order():
    params = model.ideal_params(FC)
    section = model.Section(params)
    a, b, c, d = section.linear(section.rest())
    f = np.array([10.0, 400.0, 1600.0, 5000.0, 20000.0])
    gain = model._response(a, b, c, d, f)[:, model.INPUTS.index("isig")]
    np.testing.assert_allclose(gain, 1.0 / (1.0 + 1j * f / FC), rtol=1e-6)


def test_ideal_tone_gain_and_phase_in_time():
    # a tone at fc: gain 1/sqrt(2), phase -45 degrees, output positive with the input
    params = model.ideal_params(FC)
    t = np.linspace(0.0, 8 / FC, 8 * 400 + 1)
    run = model.simulate(params, t, 20e-9 * np.sin(2 * math.pi * FC * t))
    amp_out, phase_out = measure.tone_amplitude(t, run["iout"], FC, periods=4)
    amp_in, phase_in = measure.tone_amplitude(t, 20e-9 * np.sin(2 * math.pi * FC * t), FC, periods=4)
    assert amp_out / amp_in == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert math.degrees(phase_out - phase_in) == pytest.approx(-45.0, abs=0.05)


def test_ideal_step_settles_to_the_input():
    params = model.ideal_params(FC)
    tau = 1 / (2 * math.pi * FC)
    t = np.linspace(0.0, 12 * tau, 1201)
    run = model.simulate(params, t, np.full_like(t, 10e-9))
    assert run["iout"][-1] == pytest.approx(10e-9 * (1 - math.exp(-12)), rel=1e-4)
    k = np.searchsorted(t, tau)
    assert run["iout"][k] == pytest.approx(10e-9 * (1 - math.exp(-t[k] / tau)), rel=1e-3)


def test_ideal_thd_at_120_na_is_under_a_hundredth_of_a_percent():
    assert model.thd_pct(model.ideal_params(FC), 120e-9) < 0.01


def test_doubled_c_needs_doubled_in():
    params = model.ideal_params(FC)
    params["c"] *= 2
    assert model.tuned(params, FC)["i_n"] == pytest.approx(2 * model.ideal_params(FC)["i_n"], rel=1e-6)


def test_class_a_clips_above_its_bias():
    class_a = model.class_a_params(model.ideal_params(FC))
    assert class_a["i_bias"] == pytest.approx(60e-9)
    assert model.thd_pct(class_a, 30e-9) < 0.01
    assert model.thd_pct(class_a, 120e-9) > 5.0


def test_noise_shapes():
    params = model.ideal_params(FC)
    f = np.array([100.0, FC, 8000.0])
    total, parts = model.noise_psd(params, f)
    flat = parts["output copies"]
    np.testing.assert_allclose(flat, 2 * 2 * model.CHARGE * 30e-9, rtol=1e-6)
    low = parts["splitter I1 and I2"] / (2 * 2 * model.CHARGE * 30e-9)
    np.testing.assert_allclose(low, 1 / (1 + (f / FC) ** 2), rtol=1e-6)
    np.testing.assert_allclose(total, sum(parts.values()), rtol=1e-12)


# ---------------------------------------------------------------------------
# non-ideal terms move the figures the right way
# ---------------------------------------------------------------------------

def test_lagging_iout1_mirror_distorts():
    params = model.ideal_params(FC)
    params.update(c_out1=1.2e-12, n_out1=1.2, r_out1=4e6)
    assert model.thd_pct(params, 120e-9) > 0.5


# ---------------------------------------------------------------------------
# fits on results with known answers
# ---------------------------------------------------------------------------

def sinhcosh_results(tmp_path, vt_sinh=0.0266, i_r=30e-9, beta=300.0, gain_id_p=1.0):
    v = np.linspace(-0.08, 0.08, 321)
    b = 0.5 / (beta + 1)
    e = np.exp(v / vt_sinh)
    plus = i_r * e * (1 + b) / (1 + b * e)
    minus = i_r / e * (1 + b) / (1 + b / e)
    vt = model.thermal_voltage(27.0)
    mirror = lambda i: 1.3 - 1.2 * vt * np.log(i / 1e-9) - 2e6 * i
    path = tmp_path / "blk_sinhcosh.raw"
    write_raw(path, [dc_plot("v(v-sweep)", v + 0.8, iplus=plus, iminus=minus, iplus_fb=plus,
                             iminus_fb=minus, iplus_id=gain_id_p * plus, iminus_id=minus,
                             iplus_out=plus, iminus_out=minus, v_cp=mirror(plus), v_cm=mirror(minus))])
    return path, {"v_rest": 0.8, "c_id_pf": 1.5, "g_id_ns": 1100.0}


def test_fit_sinhcosh_recovers_its_law(tmp_path):
    path, figures = sinhcosh_results(tmp_path)
    fit = model.fit_sinhcosh(model.read_vectors(path), figures, 27.0)
    assert fit["vt_sinh"] == pytest.approx(0.0266, rel=1e-6)
    assert fit["i_rp"] == pytest.approx(30e-9, rel=1e-6)
    assert fit["beta_sinh"] == pytest.approx(300.0, rel=1e-3)
    assert fit["n_mirror"] == pytest.approx(1.2, rel=1e-6)
    assert fit["r_mirror"] == pytest.approx(2e6, rel=1e-6)
    # the loop diodes' loading bends the derivative, not Id: departure from it
    v = np.linspace(-0.08, 0.08, 321)
    u = v[np.abs(v / 0.0266) <= math.asinh(2.0)] / 0.0266
    b = 0.5 / 301
    e = np.exp(u)
    plus, minus = e * (1 + b) / (1 + b * e), (1 + b) / e / (1 + b / e)
    expected = np.max(np.abs((plus + minus) / (plus / (1 + b * e) + minus / (1 + b / e)) - 1))
    assert fit["cosh_departure"] == pytest.approx(expected, abs=1e-4)


def test_fit_sinhcosh_sees_a_halved_id_copy(tmp_path):
    path, figures = sinhcosh_results(tmp_path, gain_id_p=0.5)
    fit = model.fit_sinhcosh(model.read_vectors(path), figures, 27.0)
    assert fit["copies"]["id_p"][0] == pytest.approx(0.5, rel=1e-6)
    # at the rest Id is 3/4 of I+ + I-
    assert fit["cosh_departure_rest"] == pytest.approx(0.25, abs=0.01)
    assert fit["cosh_departure"] > fit["cosh_departure_rest"]


def test_fit_div_loop_recovers_beta(tmp_path):
    i_n, beta = 13e-9, 250.0
    i1, i_d = np.meshgrid(np.linspace(7e-9, 130e-9, 20), np.linspace(60e-9, 260e-9, 5))
    i1, i_d = i1.ravel(), i_d.ravel()
    out1 = (i_n - i_d / beta) / (1 + 1 / beta) * i1 / i_d
    path = tmp_path / "blk_div_loop.raw"
    write_raw(path, [dc_plot("i(i-sweep)", i1, i1=i1, id=i_d, **{"i(vc15a)": -out1, "i(vvc)": -out1})])
    # the first-order law holds to (1/beta)^2
    assert model.fit_div_loop(model.read_vectors(path), i_n) == pytest.approx(beta, rel=0.02)


def test_fit_split_loop_recovers_beta(tmp_path):
    i_q, beta = 30e-9, 400.0
    # Q3 and Q1 lose the base currents of Q4 and Q2 and their own
    i1 = np.linspace(3.75e-9, 240e-9, 200)
    g = 1 + 1 / beta
    i2 = i_q * (i_q - i1 / beta) / (i1 * g ** 2 + (i_q - i1 / beta) / beta)
    path = tmp_path / "blk_split_loop.raw"
    write_raw(path, [dc_plot("i(i-sweep)", i1, i1=i1, i2=i2)])
    assert model.fit_split_loop(model.read_vectors(path), i_q) == pytest.approx(beta, rel=0.02)


def test_fit_lags_recovers_known_node_charges():
    known = model.ideal_params(FC)
    known.update(c_mirror_p=0.7e-12, c_mirror_m=0.55e-12, n_mirror=1.23, r_mirror=2.1e6,
                 c_input=2.9e-12, r_source=10e6, vt_in=0.0298, q_i2=1.6e-14, q_id=7.5e-14,
                 c_out1=1.2e-12, n_out1=1.21, r_out1=4.3e6, beta_div=600.0)
    section = model.Section(known)
    a, b, c, d = section.linear(section.rest(), held=True)
    lags = {}
    for name, source, output in (("tau_mirror_p_us", "mirror_p", 0), ("tau_mirror_m_us", "mirror_m", 1),
                                 ("tau_out1_us", "out1", 1), ("tau_i2_us", "i2", 1), ("tau_in_us", "isig", 1)):
        transfer = model._response(a, b, c, d, [model.LAG_HZ], output)[0, model.INPUTS.index(source)]
        lags[name] = model._tau(transfer) * 1e6
    gain = model._response(a, b, c, d, [1e-3], 1)[0, 0].real
    start = copy.deepcopy(known)
    start["i_n"] *= 1.3
    fit = model.fit_lags(start, lags, gain)
    for key in ("c_mirror_p", "c_mirror_m", "c_out1", "q_i2", "c_input", "i_n"):
        assert fit[key] == pytest.approx(known[key], rel=1e-3), key


# ---------------------------------------------------------------------------
# missing or garbled block results fail
# ---------------------------------------------------------------------------

def test_missing_block_result(tmp_path):
    with pytest.raises(ModelError):
        model.read_vectors(tmp_path / "blk_sinhcosh.raw")


def test_truncated_block_result(tmp_path):
    path, figures = sinhcosh_results(tmp_path)
    blob = path.read_bytes()
    path.write_bytes(blob[: len(blob) - 1000])
    with pytest.raises(ModelError):
        model.fit_sinhcosh(model.read_vectors(path), figures, 27.0)


def test_block_result_missing_a_vector(tmp_path):
    v = np.linspace(0.72, 0.88, 321)
    path = tmp_path / "blk_sinhcosh.raw"
    write_raw(path, [dc_plot("v(v-sweep)", v, iplus=np.exp(v), iminus=np.exp(-v))])
    with pytest.raises(ModelError, match="missing"):
        model.fit_sinhcosh(model.read_vectors(path), {"v_rest": 0.8}, 27.0)


def test_block_result_with_nan(tmp_path):
    path, figures = sinhcosh_results(tmp_path)
    data = model.read_vectors(path)
    bad = tmp_path / "bad.raw"
    plus = data["iplus"].copy()
    plus[100] = np.nan
    write_raw(bad, [dc_plot("v(v-sweep)", data["v-sweep"], iplus=plus, iminus=data["iminus"])])
    with pytest.raises(ModelError, match="finite"):
        model.read_vectors(bad)


def test_block_result_outside_its_law(tmp_path):
    # a stage whose I- does not fall with V is no sinh stage
    path, figures = sinhcosh_results(tmp_path)
    data = model.read_vectors(path)
    data["iminus"] = np.full_like(data["iminus"], 30e-9)
    with pytest.raises(ModelError):
        model.fit_sinhcosh(data, figures, 27.0)


def test_missing_printed_figure(tmp_path):
    path, figures = sinhcosh_results(tmp_path)
    del figures["c_id_pf"]
    with pytest.raises(ModelError, match="c_id_pf"):
        model.fit_sinhcosh(model.read_vectors(path), figures, 27.0)


def test_failed_deck_fails(tmp_path):
    (tmp_path / "blk.log").write_text("v_rest = 0.79\nerror: dc sweep stopped after 12 points; no figure\n")

    class Done:
        def wait(self):
            return 1

    with pytest.raises(ModelError, match="dc sweep stopped"):
        model.finish_deck("blk", Done(), {"SIGNOFF_DIR": str(tmp_path)})


def test_compose_replaces_the_leaves_and_adds_the_write():
    text = model.compose("benches/blk_split_loop.sp", ROOT, "/h/header.spice", "/h/cells.spice",
                         "write blk_split_loop.raw i1 i2")
    lines = text.splitlines()
    assert lines[0] == (ROOT / "benches/blk_split_loop.sp").read_text().splitlines()[0]
    assert lines[1:3] == [".include /h/header.spice", ".include /h/cells.spice"]
    assert not any("split_loop.spice" in line for line in lines if not line.startswith("*"))
    assert lines.index("write blk_split_loop.raw i1 i2") == lines.index(".endc") - 1
    text = model.compose("benches/blk_sinhcosh.sp", ROOT, "/h/header.spice", "/h/cells.spice")
    assert f".include {ROOT / 'cells/perlog.spice'}" in text.splitlines()


def test_sweep_halves_join_in_rising_order(tmp_path):
    down = np.array([0.80, 0.79, 0.78])
    up = np.array([0.80, 0.81, 0.82])
    write_raw(tmp_path / "blk_down.raw", [dc_plot("v(v-sweep)", down, iplus=down * 2)])
    write_raw(tmp_path / "blk_up.raw", [dc_plot("v(v-sweep)", up, iplus=up * 2)])
    joined = model.read_sweep(tmp_path, "blk")
    np.testing.assert_array_equal(joined["v-sweep"], [0.78, 0.79, 0.80, 0.81, 0.82])
    np.testing.assert_array_equal(joined["iplus"], 2 * joined["v-sweep"])
    write_raw(tmp_path / "blk_up.raw", [dc_plot("v(v-sweep)", up, iminus=up)])
    with pytest.raises(ModelError, match="halves"):
        model.read_sweep(tmp_path, "blk")


def test_params_file_round_trip_and_missing_key(tmp_path):
    params = model.ideal_params(FC)
    path = tmp_path / "model_params.json"
    model.save_params(params, path)
    loaded = model.load_params(path)
    assert loaded["beta_div"] == math.inf
    assert loaded["i_n"] == params["i_n"]
    text = path.read_text().replace('"q_id"', '"q_idx"')
    path.write_text(text)
    with pytest.raises(ModelError, match="q_id"):
        model.load_params(path)


def test_bench_needs_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main(["bench", "--no-thd"]) == 1
    assert "=" not in capsys.readouterr().out
