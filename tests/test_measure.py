"""Tests of perlog/measure.py: signals with known answers, and bad inputs.

Every expected figure here is computed from its equation in the test, never
taken from a run of the code under test. The RC tests run ngspice on
tests/cases/rc_corner.sp; without ngspice they fail (no test is skipped).
"""

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from perlog.measure import (  # noqa: E402
    MeasureError, corner_freq, device_noise, dynamic_range_db, find_plot, gain_error_db,
    half_peaks, integrated_noise, overload_figures, overshoot_pct, peak_abs, ranked,
    read_raw, rms, settle_time, step_change, thd_pct, tone_amplitude, worst,
)

CASES = ROOT / "tests" / "cases"
KB = 1.380649e-23                   # J/K
T27 = 300.15                        # K, ngspice's default 27 C
FIGURE_LINE = re.compile(r"^\s*\w+\s*=\s*\S", re.M)


# ---------------------------------------------------------------------------
# helpers: a non-uniform time grid, a raw-file writer, the command line
# ---------------------------------------------------------------------------

def nonuniform_grid(t_end, step, seed=1):
    """Times from 0 to t_end with steps drawn from 0.2 to 1.8 times `step`
    (fixed seed), as irregular as ngspice's."""
    rng = np.random.default_rng(seed)
    n = int(2 * t_end / step) + 10
    t = np.concatenate(([0.0], np.cumsum(rng.uniform(0.2, 1.8, n) * step)))
    t = t[t < t_end]
    return np.append(t, t_end)


def write_raw(path, plots, binary=True, title="test"):
    """Write plots [(plotname, [(var, type)], columns)] as an ngspice raw file."""
    with open(path, "wb") as fh:
        for name, variables, cols in plots:
            cols = [np.asarray(c) for c in cols]
            cplx = any(np.iscomplexobj(c) for c in cols)
            n = len(cols[0])
            head = [f"Title: {title}", "Date: Thu Jan  1 00:00:00  2026",
                    f"Plotname: {name}", f"Flags: {'complex' if cplx else 'real'}",
                    f"No. Variables: {len(variables)}", f"No. Points: {n}",
                    "Variables:"]
            head += [f"\t{i}\t{v}\t{ty}" for i, (v, ty) in enumerate(variables)]
            head.append("Binary:" if binary else "Values:")
            fh.write(("\n".join(head) + "\n").encode())
            table = np.column_stack([c.astype(complex if cplx else float) for c in cols])
            if binary:
                if cplx:
                    table = np.column_stack([table.real, table.imag]).reshape(n, 2, -1)
                    table = table.transpose(0, 2, 1)
                fh.write(np.ascontiguousarray(table, dtype="<f8").tobytes())
            else:
                for i, row in enumerate(table):
                    if cplx:
                        vals = [f"{v.real:.15e},{v.imag:.15e}" for v in row]
                    else:
                        vals = [f"{v:.15e}" for v in row]
                    fh.write((f" {i}\t" + "\n\t".join(vals) + "\n\n").encode())


def tran_plot(t, **vectors):
    names = [("time", "time")] + [(f"v({k})", "voltage") for k in vectors]
    return ("Transient Analysis", names, [t] + list(vectors.values()))


def cli(*args):
    """Run `python3 -m perlog.measure` from the repository root."""
    env = dict(os.environ, PYTHONPATH=str(ROOT), OMP_NUM_THREADS="1",
               OPENBLAS_NUM_THREADS="1")
    return subprocess.run([sys.executable, "-m", "perlog.measure", *map(str, args)],
                           cwd=ROOT, env=env, capture_output=True, text=True,
                           timeout=60, check=False)


def figures(proc):
    """The name = value lines of a successful run, as a dict."""
    assert proc.returncode == 0, proc.stderr
    out = {}
    for line in proc.stdout.splitlines():
        name, eq, value = line.partition(" = ")
        assert eq, f"not a figure line: {line!r}"
        out[name] = float(value)
    return out


def assert_failed(proc):
    """Non-zero exit, and nothing that reads as a figure on either stream."""
    assert proc.returncode != 0
    assert proc.stdout == ""
    assert not FIGURE_LINE.search(proc.stderr), proc.stderr
    assert "failed" in proc.stderr or "error" in proc.stderr


# ---------------------------------------------------------------------------
# THD and tones
# ---------------------------------------------------------------------------

F0 = 1000.0


def harmonic_signal(t, amps, phases, dc=0.0):
    """dc + sum_k amps[k-1] cos(2 pi k F0 t + phases[k-1])."""
    y = np.full_like(t, dc)
    for k, (a, p) in enumerate(zip(amps, phases), start=1):
        y += a * np.cos(2 * np.pi * k * F0 * t + p)
    return y


def test_thd_known_harmonics_nonuniform():
    # 1% second and 0.5% third: THD = sqrt(1^2 + 0.5^2) = 1.1180%
    t = nonuniform_grid(10.3e-3, 1 / F0 / 200)
    y = harmonic_signal(t, [120e-9, 1.2e-9, 0.6e-9], [0.3, -1.0, 2.0], dc=5e-9)
    assert thd_pct(t, y, F0, periods=5) == pytest.approx(math.hypot(1.0, 0.5), rel=1e-4)
    assert thd_pct(t, y, F0) == pytest.approx(1.118034, rel=1e-4)    # all 10 periods


def test_thd_against_the_fundamental_not_the_total():
    # 40% second, 30% third: 50% of the fundamental (44.7% of the total rms)
    t = nonuniform_grid(5e-3, 1 / F0 / 300, seed=2)
    y = harmonic_signal(t, [1.0, 0.4, 0.3], [0.0, 0.7, -2.5])
    assert thd_pct(t, y, F0, periods=4) == pytest.approx(50.0, rel=1e-4)


def test_thd_counts_harmonics_2_to_nharm_only():
    t = nonuniform_grid(5e-3, 1 / F0 / 300, seed=3)
    amps = [1.0, 0.0, 0.02, 0, 0, 0, 0, 0, 0, 0.05]          # 3rd and 10th
    y = harmonic_signal(t, amps, [0.0] * 10)
    assert thd_pct(t, y, F0, periods=4, nharm=9) == pytest.approx(2.0, rel=1e-4)
    assert thd_pct(t, y, F0, periods=4, nharm=10) == pytest.approx(math.hypot(2, 5), rel=1e-4)


def test_thd_uses_the_end_of_the_record():
    # a distorted start, then 5 clean periods with 2% third
    t = nonuniform_grid(8e-3, 1 / F0 / 200, seed=4)
    y = harmonic_signal(t, [1.0, 0.0, 0.02], [0, 0, 0])
    y = np.where(t < 2.5e-3, np.clip(y, -0.5, 0.5), y)
    assert thd_pct(t, y, F0, periods=5) == pytest.approx(2.0, rel=1e-4)
    assert thd_pct(t, y, F0, periods=8) > 3.0                      # the clipped start


def test_thd_needs_whole_periods():
    t = nonuniform_grid(0.9e-3, 1e-6)
    with pytest.raises(MeasureError):
        thd_pct(t, np.cos(2 * np.pi * F0 * t), F0)
    t = nonuniform_grid(10e-3, 1e-6)
    with pytest.raises(MeasureError):
        thd_pct(t, np.cos(2 * np.pi * F0 * t), F0, periods=11)
    with pytest.raises(MeasureError):
        thd_pct(t[::-1], np.cos(2 * np.pi * F0 * t), F0)          # time not rising
    with pytest.raises(MeasureError):
        thd_pct(t, np.zeros_like(t), F0)                           # no fundamental


def test_tone_amplitude_peak_and_phase():
    t = nonuniform_grid(6e-3, 2e-6, seed=5)
    # two tones at once: 5 ms holds whole periods of both
    y = 50e-9 * np.cos(2 * np.pi * 200 * t - 0.5) + 20e-9 * np.sin(2 * np.pi * 4000 * t)
    a, p = tone_amplitude(t, y, 200.0, periods=1)
    assert a == pytest.approx(50e-9, rel=1e-5)                     # peak, not rms or 2x
    assert p == pytest.approx(-0.5, abs=1e-5)                      # the sign of the phase
    a, p = tone_amplitude(t, y, 4000.0, periods=20)
    assert a == pytest.approx(20e-9, rel=1e-5)
    assert p == pytest.approx(-math.pi / 2, abs=1e-5)              # sin = cos(x - pi/2)


def test_gain_error_db():
    fc = 1600.0
    ideal = [1 / math.sqrt(1 + (f / fc) ** 2) for f in (200.0, 4000.0)]
    assert gain_error_db([200, 4000], ideal, fc) == pytest.approx(0.0, abs=1e-12)
    # 4 kHz 0.5 dB low, 200 Hz 0.2 dB high: the larger is 0.5 dB, either order
    g = [ideal[0] * 10 ** (0.2 / 20), ideal[1] * 10 ** (-0.5 / 20)]
    assert gain_error_db([200, 4000], g, fc) == pytest.approx(0.5, abs=1e-9)
    assert gain_error_db([4000, 200], g[::-1], fc) == pytest.approx(0.5, abs=1e-9)
    # a flat gain of 1 at 4 kHz misses the low-pass by 10 log10(1 + 2.5^2) dB
    assert gain_error_db([4000], [1.0], fc) == pytest.approx(10 * math.log10(7.25), rel=1e-9)
    with pytest.raises(MeasureError):
        gain_error_db([200, 4000], [1.0], fc)
    with pytest.raises(MeasureError):
        gain_error_db([200], [0.0], fc)


# ---------------------------------------------------------------------------
# corner frequency
# ---------------------------------------------------------------------------

def lowpass(f, fc):
    return 1 / (1 + 1j * f / fc)


def test_corner_freq_analytic():
    f = np.logspace(1, 6, 51)                                      # 10 a decade
    assert corner_freq(f, lowpass(f, 1600.0)) == pytest.approx(1600.0, rel=1e-3)
    assert corner_freq(f, 3.0 * lowpass(f, 8000.0)) == pytest.approx(8000.0, rel=1e-3)
    # relative to a given ref: |H| = 0.5/sqrt(2) at f = fc sqrt(7)
    assert corner_freq(f, lowpass(f, 1600.0), ref=0.5) == pytest.approx(
        1600.0 * math.sqrt(7), rel=2e-3)


def test_corner_freq_edge_is_a_failure():
    f = np.logspace(1, 3, 21)                                      # ends below 1.6 kHz
    with pytest.raises(MeasureError):
        corner_freq(f, lowpass(f, 1600.0))
    f = np.logspace(3.5, 6, 21)                                    # starts past it
    with pytest.raises(MeasureError):
        corner_freq(f, lowpass(f, 1600.0), ref=1.0)
    f = np.logspace(1, 6, 51)
    with pytest.raises(MeasureError):
        corner_freq(f, 1 / lowpass(f, 1600.0))                     # a high-pass
    with pytest.raises(MeasureError):
        corner_freq(f[::-1], lowpass(f[::-1], 1600.0))             # falling sweep


# ---------------------------------------------------------------------------
# ngspice: the RC case, read binary and ASCII
# ---------------------------------------------------------------------------

FC_RC = 1 / (2 * math.pi * 100e3 * 1e-9)                          # 1591.549 Hz


@pytest.fixture(scope="module")
def rc_raws(tmp_path_factory):
    """rc_corner.sp run by ngspice -b -r, once binary and once ASCII."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed: the RC corner test cannot run")
    deck = (CASES / "rc_corner.sp").read_text()
    raws = {}
    for kind in ("binary", "ascii"):
        run = tmp_path_factory.mktemp(f"rc_{kind}")
        (run / ".spiceinit").write_text("set num_threads=1\n")
        title, rest = deck.split("\n", 1)
        (run / "rc.sp").write_text(f"{title}\n.options filetype={kind}\n{rest}")
        proc = subprocess.run([ngspice, "-b", "-r", "rc.raw", "rc.sp"], cwd=run,
                              capture_output=True, text=True, timeout=120, check=False)
        assert proc.returncode == 0, proc.stdout + proc.stderr
        raws[kind] = run / "rc.raw"
    head = raws["ascii"].read_bytes()
    assert b"\nValues:\n" in head and b"\nBinary:\n" not in head
    return raws


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_corner_from_ngspice(rc_raws, kind):
    plots = read_raw(rc_raws[kind])
    assert [p.name for p in plots] == ["AC Analysis", "Transient Analysis",
                                       "Noise Spectral Density Curves", "Integrated Noise"]
    ac = find_plot(plots, "AC")
    assert ac.is_complex and np.isrealobj(ac.scale)
    assert corner_freq(ac.scale, ac["v(out)"]) == pytest.approx(FC_RC, rel=0.005)
    assert corner_freq(ac.scale, ac["out"]) == pytest.approx(FC_RC, rel=0.001)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_rc_noise_and_tone_from_ngspice(rc_raws, kind):
    plots = read_raw(rc_raws[kind])
    nz = find_plot(plots, "Noise Spectral")
    f, d = nz.scale, nz["onoise_spectrum"]
    # over the whole sweep: kT/C
    total = integrated_noise(f, d, f[0], f[-1])
    assert total == pytest.approx(math.sqrt(KB * T27 / 1e-9), rel=2e-3)
    # 100 Hz to 8 kHz: 4kTR fc (atan(f2/fc) - atan(f1/fc))
    band = math.sqrt(4 * KB * T27 * 100e3 * FC_RC
                     * (math.atan(8000 / FC_RC) - math.atan(100 / FC_RC)))
    assert integrated_noise(f, d, 100, 8000) == pytest.approx(band, rel=2e-3)
    # the 1 kHz tone at the output: |H| peak, phase of sin less atan(f/fc)
    tr = find_plot(plots, "Transient")
    a, p = tone_amplitude(tr.scale, tr["out"], 1000.0, periods=5)
    assert a == pytest.approx(1 / math.hypot(1, 1000 / FC_RC), rel=1e-3)
    assert p == pytest.approx(-math.pi / 2 - math.atan(1000 / FC_RC), abs=2e-3)


def test_rc_binary_and_ascii_agree(rc_raws):
    b, a = read_raw(rc_raws["binary"]), read_raw(rc_raws["ascii"])
    for pb, pa in zip(b, a):
        assert pb.variables == pa.variables
        for v, _ in pb.variables:
            assert np.allclose(pb.data[v], pa.data[v], rtol=1e-12, atol=0)


def test_rc_dynamic_range_command_line(rc_raws):
    # signal: 1 V peak through |H(1 kHz)|, rms; noise: R's, 100 Hz to 8 kHz
    sig = 1 / math.hypot(1, 1000 / FC_RC) / math.sqrt(2)
    noise = math.sqrt(4 * KB * T27 * 100e3 * FC_RC
                      * (math.atan(8000 / FC_RC) - math.atan(100 / FC_RC)))
    got = figures(cli("noise", rc_raws["binary"], "--sig", "v(out)", "--f0", 1000,
                      "--periods", 5, "--onoise", "onoise_spectrum"))
    assert list(got) == ["dr_db"]
    assert got["dr_db"] == pytest.approx(20 * math.log10(sig / noise), abs=0.02)


# ---------------------------------------------------------------------------
# worst
# ---------------------------------------------------------------------------

def test_worst_both_orders_and_negatives():
    assert worst([1.0, 5.0, 3.0]) == (5.0, 1)
    assert worst([5.0, 1.0, 3.0]) == (5.0, 0)                      # worst first
    assert worst([1.0, 3.0, 5.0]) == (5.0, 2)                      # worst last
    assert worst([-7.0, 2.0, 5.0]) == (-7.0, 0)                    # by magnitude
    assert worst([2.0, 5.0, -7.0]) == (-7.0, 2)
    assert worst([-7.0, 2.0, 5.0], key=lambda v: v) == (5.0, 2)    # largest value
    assert worst([5.0, 2.0, -7.0], key=lambda v: -v) == (-7.0, 2)  # lowest value
    assert worst([-0.4, -0.9, -0.1]) == (-0.9, 1)
    assert worst([3.0, -3.0, 1.0]) == (3.0, 0)                     # first of equals
    assert worst([1.0, -3.0, 3.0]) == (-3.0, 1)


@pytest.mark.parametrize("values", [[], [float("nan"), 1.0], [1.0, float("nan")],
                                    [1.0, np.nan, 2.0], [1.0, None]])
def test_worst_refuses_empty_and_nan(values):
    with pytest.raises(MeasureError):
        worst(values)


# ---------------------------------------------------------------------------
# rms, noise, dynamic range
# ---------------------------------------------------------------------------

def test_rms_nonuniform():
    t = nonuniform_grid(4e-3, 1 / F0 / 400, seed=6)
    y = 0.3 + 2.0 * np.cos(2 * np.pi * F0 * t + 1.0)
    assert rms(t, y, remove_mean=True) == pytest.approx(2 / math.sqrt(2), rel=1e-4)
    assert rms(t, y) == pytest.approx(math.sqrt(0.3 ** 2 + 2.0), rel=1e-4)
    # a window of whole periods inside the record
    assert rms(t, y, 1.25e-3, 3.25e-3, remove_mean=True) == pytest.approx(
        math.sqrt(2), rel=1e-4)
    with pytest.raises(MeasureError):
        rms(t, y, 3e-3, 5e-3)                                      # past the end
    with pytest.raises(MeasureError):
        rms(t, y, 2e-3, 1e-3)


def test_integrated_noise_flat():
    f = np.logspace(1, 5, 41)
    d = np.full_like(f, 10e-9)                                     # 10 nV/sqrt(Hz)
    assert integrated_noise(f, d, 100, 8000) == pytest.approx(10e-9 * math.sqrt(7900), rel=1e-9)


def test_integrated_noise_single_pole():
    # density S0 / sqrt(1 + (f/fp)^2): the square integrates to S0^2 fp [atan]
    s0, fp = 30e-12, 1000.0
    f = np.logspace(0, 6, 121)                                     # 20 a decade
    d = s0 / np.sqrt(1 + (f / fp) ** 2)
    want = s0 * math.sqrt(fp * (math.atan(8000 / fp) - math.atan(100 / fp)))
    assert integrated_noise(f, d, 100, 8000) == pytest.approx(want, rel=2e-3)
    want_all = s0 * math.sqrt(fp * (math.atan(1e6 / fp) - math.atan(1 / fp)))
    assert integrated_noise(f, d, 1, 1e6) == pytest.approx(want_all, rel=2e-3)


def test_integrated_noise_refuses():
    f = np.logspace(2, 4, 21)
    d = np.full_like(f, 1e-9)
    with pytest.raises(MeasureError):
        integrated_noise(f, d, 50, 8000)                           # below the sweep
    with pytest.raises(MeasureError):
        integrated_noise(f, d, 100, 20000)                         # above it
    with pytest.raises(MeasureError):
        integrated_noise(f, -d, 100, 8000)
    with pytest.raises(MeasureError):
        integrated_noise(f, d, 8000, 100)


def test_dynamic_range_db():
    assert dynamic_range_db(72e-9, 36e-12) == pytest.approx(20 * math.log10(2000), rel=1e-12)
    with pytest.raises(MeasureError):
        dynamic_range_db(72e-9, 0.0)
    with pytest.raises(MeasureError):
        dynamic_range_db(float("nan"), 1e-12)


# ---------------------------------------------------------------------------
# settling and overshoot on analytic responses
# ---------------------------------------------------------------------------

def second_order_step(t, zeta, wn):
    """Unit step response of wn^2 / (s^2 + 2 zeta wn s + wn^2), zeta < 1."""
    wd = wn * math.sqrt(1 - zeta ** 2)
    phi = math.acos(zeta)
    return 1 - np.exp(-zeta * wn * t) / math.sqrt(1 - zeta ** 2) * np.sin(wd * t + phi)


def overshoot_of(zeta):
    return 100 * math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2))


def test_settle_time_first_order():
    tau = 0.2e-3
    t = nonuniform_grid(10e-3, 5e-6, seed=7)
    y = 1.5e-6 * (1 - np.exp(-t / tau))
    # within 2% after tau ln(50); the final value from the last 2% of the record
    assert settle_time(t, y) == pytest.approx(tau * math.log(50), rel=1e-3)
    assert settle_time(t, y, tol=0.01, final=1.5e-6) == pytest.approx(tau * math.log(100), rel=1e-3)
    # falling onto 2: the band is 2% of 2
    y = 2.0 + np.exp(-t / tau)
    assert settle_time(t, y) == pytest.approx(tau * math.log(1 / 0.04), rel=1e-3)


def test_settle_time_second_order():
    zeta, wn = 0.3, 2 * math.pi * 2000
    t = nonuniform_grid(5e-3, 1e-6, seed=8)
    y = second_order_step(t, zeta, wn)
    dense = np.linspace(0, 5e-3, 2_000_001)
    late = np.nonzero(np.abs(second_order_step(dense, zeta, wn) - 1) > 0.02)[0][-1]
    assert settle_time(t, y, final=1.0) == pytest.approx(dense[late], abs=2e-6)


def test_settle_time_never_settles():
    t = nonuniform_grid(10e-3, 5e-6, seed=9)
    with pytest.raises(MeasureError):
        settle_time(t, np.cos(2 * np.pi * 1000 * t) + 1.0, final=1.0)   # rings on
    with pytest.raises(MeasureError):
        settle_time(t, 1 + t / 1e-3)                               # still ramping
    with pytest.raises(MeasureError):
        settle_time(t, np.zeros_like(t))                           # no band at zero


@pytest.mark.parametrize("zeta", [0.3, 0.69])
def test_overshoot_rise_and_fall(zeta):
    wn = 2 * math.pi * 8000
    t = nonuniform_grid(3e-3, 0.5e-6, seed=10)
    t_step = 0.5e-3
    s = np.where(t >= t_step, second_order_step(np.maximum(t - t_step, 0), zeta, wn), 0.0)
    want = overshoot_of(zeta)
    # rising 20 nA from 10 nA, and falling 20 nA from 30 nA
    assert overshoot_pct(t, 10e-9 + 20e-9 * s, t_step, "rise") == pytest.approx(want, rel=2e-3)
    assert overshoot_pct(t, 30e-9 - 20e-9 * s, t_step, "fall") == pytest.approx(want, rel=2e-3)
    # the wrong edge is a failure, not a figure
    with pytest.raises(MeasureError):
        overshoot_pct(t, 10e-9 + 20e-9 * s, t_step, "fall")
    with pytest.raises(MeasureError):
        overshoot_pct(t, 30e-9 - 20e-9 * s, t_step, "rise")


def test_overshoot_none_is_zero():
    t = nonuniform_grid(3e-3, 1e-6, seed=11)
    y = np.where(t >= 1e-3, 1 - np.exp(-(t - 1e-3) / 50e-6), 0.0)
    assert overshoot_pct(t, y, 1e-3, "rise") == 0.0


# ---------------------------------------------------------------------------
# overload: half peaks, step change, peak magnitude
# ---------------------------------------------------------------------------

def halves(t, plus, minus, f=F0, t0=0.0):
    """A sine of f from t0 whose positive half peaks at `plus` and negative
    half at `minus` (both given as magnitudes)."""
    s = np.sin(2 * np.pi * f * (t - t0)) * (t >= t0)
    return np.where(s > 0, plus * s, minus * s)


def test_half_peaks_each_half():
    t = nonuniform_grid(6e-3, 1e-6, seed=20)
    y = halves(t, 300e-9, 150e-9)
    assert half_peaks(t, y, F0, 2) == pytest.approx((300e-9, 150e-9), rel=1e-4)
    assert half_peaks(t, -y, F0, 2) == pytest.approx((150e-9, 300e-9), rel=1e-4)   # swapped
    # the window is the last 2 whole periods before t1: the larger part lies after it
    y = np.where(t < 3e-3, halves(t, 100e-9, 120e-9), halves(t, 400e-9, 500e-9))
    assert half_peaks(t, y, F0, 2, t1=3e-3) == pytest.approx((100e-9, 120e-9), rel=1e-4)
    assert half_peaks(t, y, F0, 2) == pytest.approx((400e-9, 500e-9), rel=1e-4)
    assert half_peaks(t, y, F0, 4, t1=5e-3) == pytest.approx((400e-9, 500e-9), rel=1e-4)
    assert half_peaks(t, y, F0, 3, t1=5e-3) == pytest.approx((400e-9, 500e-9), rel=1e-4)
    # a record that stays above zero: its lower half comes out negative
    assert half_peaks(t, 1e-6 + y, F0, 2)[1] == pytest.approx(-0.5e-6, rel=1e-3)


def test_half_peaks_refuses():
    t = nonuniform_grid(6e-3, 1e-6, seed=21)
    y = halves(t, 1.0, 1.0)
    with pytest.raises(MeasureError):
        half_peaks(t, y, F0, 7)                                    # more than the record
    with pytest.raises(MeasureError):
        half_peaks(t, y, F0, 2, t1=7e-3)                           # past the end
    with pytest.raises(MeasureError):
        half_peaks(t, np.where(t > 3e-3, np.nan, y), F0, 2)


def first_order_step(t, t_step, size, tau, before=0.0):
    return before + size * np.where(t >= t_step, 1 - np.exp(-np.maximum(t - t_step, 0) / tau), 0.0)


def test_step_change_first_order():
    tau, ts, w = 150e-6, 10e-3, 0.3e-3
    t = nonuniform_grid(11.5e-3, 2e-6, seed=22)
    y = first_order_step(t, ts, 10e-9, tau, before=-3e-9)
    # the mean over the last window: 1 - tau/w (exp(-a/tau) - exp(-b/tau))
    a, b = 11.5e-3 - w - ts, 11.5e-3 - ts
    want = 10e-9 * (1 - tau / w * (math.exp(-a / tau) - math.exp(-b / tau)))
    assert step_change(t, y, ts, w) == pytest.approx(want, rel=1e-4)
    assert want == pytest.approx(10e-9, rel=1e-3)
    # a falling step is negative; a window ending at t1 is taken there
    assert step_change(t, -y, ts, w) == pytest.approx(-want, rel=1e-4)
    assert step_change(t, y, 5e-3, w, t1=9e-3) == pytest.approx(0.0, abs=1e-18)
    # a step still moving at the end reads short
    assert step_change(t, first_order_step(t, ts, 10e-9, 2e-3), ts, w) < 6e-9


def test_step_change_refuses():
    t = nonuniform_grid(5e-3, 2e-6, seed=23)
    y = first_order_step(t, 3e-3, 1.0, 1e-4)
    with pytest.raises(MeasureError):
        step_change(t, y, 0.2e-3, 0.3e-3)                          # no window before
    with pytest.raises(MeasureError):
        step_change(t, y, 4.8e-3, 0.3e-3)                          # windows overlap
    with pytest.raises(MeasureError):
        step_change(t, y, 3e-3, 0.3e-3, t1=6e-3)                   # past the end
    with pytest.raises(MeasureError):
        step_change(t, y, 3e-3, 0.0)


def test_peak_abs_both_signs_and_window():
    t = nonuniform_grid(10e-3, 2e-6, seed=24)
    y = np.where(t < 1e-3, 6.4e-6 * np.sin(np.pi * t / 1e-3), 0.0)    # a click
    y = y - 80e-9 * np.exp(-((t - 4e-3) / 0.2e-3) ** 2)
    assert peak_abs(t, y) == pytest.approx(6.4e-6, rel=1e-4)
    assert peak_abs(t, -y) == pytest.approx(6.4e-6, rel=1e-4)
    assert peak_abs(t, y, 2e-3, 10e-3) == pytest.approx(80e-9, rel=1e-4)
    with pytest.raises(MeasureError):
        peak_abs(t, y, 2e-3, 11e-3)


def test_overload_figures_known_answer_both_orders():
    inp = [(240e-9, 240e-9), (480e-9, 480e-9), (1e-6, 1e-6)]
    out = [(200e-9, 204e-9), (230e-9, 215e-9), (240e-9, 250e-9)]
    gain, clip, balance = overload_figures(out, inp)
    assert gain == pytest.approx(204 / 240)
    assert clip == pytest.approx(215 / 204)
    assert balance == pytest.approx(100 * 15 / 222.5)
    # the later parts the other way round: the same figures
    assert overload_figures([out[0], out[2], out[1]], [inp[0], inp[2], inp[1]]) \
        == pytest.approx((gain, clip, balance))
    # a runaway negative half: the largest gain, the largest imbalance
    out_run = [(200e-9, 204e-9), (1100e-9, 230e-9), (230e-9, 215e-9)]
    inp_run = [(240e-9, 240e-9), (1e-6, 1e-6), (480e-9, 480e-9)]
    gain, clip, balance = overload_figures(out_run, inp_run)
    assert gain == pytest.approx(1.1)
    assert clip == pytest.approx(215 / 204)
    assert balance == pytest.approx(100 * 870 / 665)
    # a dropout: the smallest ratio against the same half at the reference
    gain, clip, _ = overload_figures([(200e-9, 100e-9), (60e-9, 200e-9)],
                                     [(240e-9, 240e-9), (480e-9, 480e-9)])
    assert clip == pytest.approx(0.3) and gain == pytest.approx(200 / 240)


def test_overload_figures_refuse():
    good = [(200e-9, 200e-9), (230e-9, 230e-9)]
    with pytest.raises(MeasureError):
        overload_figures(good[:1], good[:1])                       # no later part
    with pytest.raises(MeasureError):
        overload_figures(good, good[:1])
    with pytest.raises(MeasureError):
        overload_figures([(200e-9, -5e-9), (230e-9, 230e-9)], good)    # a dead half
    with pytest.raises(MeasureError):
        overload_figures([(0.0, 200e-9), (230e-9, 230e-9)], good)
    with pytest.raises(MeasureError):
        overload_figures([(200e-9, float("nan")), (230e-9, 230e-9)], good)


def overload_record(path, plus=(0.9, 0.9, 0.9), minus=(0.9, 0.9, 0.9), step=10e-9):
    """The overload bench's record: 240 nA, 480 nA and 1 uA peak for 5 ms each
    from 1 ms, each output half clipped at 220 nA times the given factors,
    then a step of `step` at 19 ms (tau 100 us) to 20.5 ms."""
    t = nonuniform_grid(20.5e-3, 2e-6, seed=25)
    amp = np.select([t < 1e-3, t < 6e-3, t < 11e-3, t < 16e-3], [0, 240e-9, 480e-9, 1e-6], 0)
    x = amp * np.sin(2 * np.pi * F0 * (t - 1e-3))
    y = np.zeros_like(t)
    for k, (t0, t1) in enumerate([(1e-3, 6e-3), (6e-3, 11e-3), (11e-3, 16e-3)]):
        part = (t >= t0) & (t < t1)
        y[part] = np.clip(x[part], -220e-9 * minus[k], 220e-9 * plus[k])
    x = x + first_order_step(t, 19e-3, 10e-9, 1e-9)
    y = y + 2e-9 + first_order_step(t, 19e-3, step, 100e-6)
    write_raw(path, [tran_plot(t, nout=y, vsig=x)])
    return path


OVERLOAD_ARGS = ["--out", "nout", "--in", "vsig", "--f0", 1000, "--ends", "6e-3,11e-3,16e-3",
                 "--periods", 2, "--step", 19e-3, "--size", 10e-9]


def test_cli_overload(tmp_path):
    got = figures(cli("overload", overload_record(tmp_path / "a.raw"), *OVERLOAD_ARGS))
    assert list(got) == ["gain_max", "clip_min", "balance_pct", "step_err_na"]
    # the output's half peak is its offset plus the clip level; the input's 240 nA
    assert got["gain_max"] == pytest.approx((198e-9 + 2e-9) / 240e-9, rel=1e-3)
    assert got["clip_min"] == pytest.approx((198e-9 - 2e-9) / (198e-9 - 2e-9), rel=1e-3)
    assert got["balance_pct"] == pytest.approx(100 * 4 / 198, rel=1e-3)
    assert got["step_err_na"] == pytest.approx(0.0, abs=1e-3)
    # the 1 uA part's negative half drops to half, the step comes out short
    got = figures(cli("overload", overload_record(tmp_path / "b.raw", minus=(0.9, 0.9, 0.45),
                                                  step=8.5e-9), *OVERLOAD_ARGS))
    assert got["clip_min"] == pytest.approx((99e-9 - 2e-9) / (198e-9 - 2e-9), rel=1e-3)
    assert got["balance_pct"] == pytest.approx(100 * 103 / 148.5, rel=1e-3)
    assert got["step_err_na"] == pytest.approx(1.5, abs=1e-3)
    # the output inverted: the step's error is 20 nA
    bad = tmp_path / "c.raw"
    t = nonuniform_grid(20.5e-3, 2e-6, seed=26)
    y = -halves(t, 200e-9, 200e-9, t0=1e-3) * (t < 16e-3) - first_order_step(t, 19e-3, 10e-9, 1e-4)
    write_raw(bad, [tran_plot(t, nout=y, vsig=halves(t, 240e-9, 240e-9, t0=1e-3))])
    assert figures(cli("overload", bad, *OVERLOAD_ARGS))["step_err_na"] == pytest.approx(20, abs=0.01)
    # missing, and an output that never goes below zero
    assert_failed(cli("overload", tmp_path / "missing.raw", *OVERLOAD_ARGS))
    dead = tmp_path / "dead.raw"
    write_raw(dead, [tran_plot(t, nout=np.abs(y), vsig=halves(t, 240e-9, 240e-9, t0=1e-3))])
    assert_failed(cli("overload", dead, *OVERLOAD_ARGS))


def start_records(tmp_path, errors, clicks):
    """One record a run: a click of the given peak near 0.5 ms, then a step
    of 10 nA + error at 5 ms, to 6.5 ms."""
    paths = []
    for k, (err, click) in enumerate(zip(errors, clicks)):
        t = nonuniform_grid(6.5e-3, 2e-6, seed=30 + k)
        y = click * np.exp(-((t - 0.5e-3) / 0.1e-3) ** 2) + 1e-9
        y = y + first_order_step(t, 5e-3, 10e-9 + err, 150e-6)
        path = tmp_path / f"run{k}.raw"
        write_raw(path, [tran_plot(t, nout=y, idd=np.full_like(t, 1.8e-6))])
        paths.append(path)
    return paths


def test_cli_step_and_click_worst_both_orders(tmp_path):
    paths = start_records(tmp_path, [0.2e-9, -0.7e-9, 0.4e-9], [90e-9, -150e-9, 60e-9])
    for order in (paths, paths[::-1]):
        got = figures(cli("step", *order, "--vec", "nout", "--at", "5e-3,5e-3,5e-3",
                          "--size", 10e-9, "--name", "restart_step_na"))
        assert list(got) == ["restart_step_na"]
        assert got["restart_step_na"] == pytest.approx(0.7, abs=0.01)
        got = figures(cli("click", *order, "--vec", "nout", "--to", "5e-3,5e-3,5e-3"))
        assert list(got) == ["start_click_na"]
        assert got["start_click_na"] == pytest.approx(149, rel=1e-3)     # less the offset
    # a click window that ends before the click is missed; one a file
    got = figures(cli("click", paths[1], "--vec", "nout", "--to", 0.2e-3))
    assert got["start_click_na"] < 10
    assert_failed(cli("click", *paths, "--vec", "nout", "--to", "5e-3,5e-3"))
    assert_failed(cli("step", *paths, "--vec", "nout", "--at", "5e-3", "--size", 10e-9))


def test_cli_step_and_click_fail_on_bad_raw(tmp_path):
    paths = start_records(tmp_path, [0.0, 0.0], [50e-9, 50e-9])
    missing = tmp_path / "missing.raw"
    assert_failed(cli("step", paths[0], missing, "--vec", "nout", "--at", "5e-3,5e-3",
                      "--size", 10e-9))
    assert_failed(cli("click", missing, paths[0], "--vec", "nout", "--to", "5e-3,5e-3"))
    data = paths[1].read_bytes()
    for name, cut in truncations(data, binary=True).items():
        bad = tmp_path / f"{name}.raw"
        bad.write_bytes(cut)
        assert_failed(cli("step", paths[0], bad, "--vec", "nout", "--at", "5e-3,5e-3",
                          "--size", 10e-9))
        assert_failed(cli("click", bad, "--vec", "nout", "--to", "5e-3"))
    # no step at all is a 10 nA error, a vector not there a failure
    got = figures(cli("step", paths[0], "--vec", "idd", "--at", "5e-3", "--size", 10e-9))
    assert got["start_step_na"] == pytest.approx(10, rel=1e-6)
    assert_failed(cli("step", paths[0], "--vec", "iout", "--at", "5e-3", "--size", 10e-9))
    assert_failed(cli("step", paths[0], "--vec", "nout", "--at", "6.4e-3", "--size", 10e-9))


# ---------------------------------------------------------------------------
# raw files: good ones, and missing, truncated or garbled ones
# ---------------------------------------------------------------------------

def small_plots():
    t = nonuniform_grid(2e-3, 10e-6, seed=12)
    tr = tran_plot(t, out=np.sin(2 * np.pi * F0 * t), inp=np.cos(2 * np.pi * F0 * t))
    f = np.logspace(1, 5, 41)
    ac = ("AC Analysis", [("frequency", "frequency"), ("v(out)", "voltage")],
          [f, lowpass(f, 1600.0)])
    return [tr, ac]


@pytest.mark.parametrize("binary", [True, False])
def test_read_raw_round_trip(tmp_path, binary):
    path = tmp_path / "two.raw"
    plots = small_plots()
    write_raw(path, plots, binary=binary)
    got = read_raw(path)
    assert [p.name for p in got] == ["Transient Analysis", "AC Analysis"]
    for (name, variables, cols), p in zip(plots, got):
        assert p.variables == variables
        for (v, _), c in zip(variables, cols):
            assert np.allclose(p.data[v], c, rtol=1e-14, atol=0)
    assert corner_freq(got[1].scale, got[1]["out"]) == pytest.approx(1600.0, rel=1e-3)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        read_raw(tmp_path / "nothing.raw")


def truncations(data, binary):
    """The same file cut: mid-block, at a point boundary (fewer points), and
    (ASCII) inside the last number."""
    if binary:
        start = data.rindex(b"Binary:\n") + len(b"Binary:\n")
        npts_cut = start + (len(data) - start) // 2 // 16 * 16
        return {"mid_block": data[:-5], "fewer_points": data[:npts_cut],
                "no_data": data[:start]}
    lines = data.rstrip(b"\n").split(b"\n")
    return {"fewer_points": b"\n".join(lines[:-6]) + b"\n",
            "mid_number": data[:data.rstrip().rindex(b"e")],      # "1.2345" still parses
            "no_data": data[:data.rindex(b"Values:\n") + len(b"Values:\n")]}


@pytest.mark.parametrize("binary", [True, False])
def test_truncated_raw_raises(tmp_path, binary):
    path = tmp_path / "full.raw"
    write_raw(path, small_plots(), binary=binary)
    for name, cut in truncations(path.read_bytes(), binary).items():
        bad = tmp_path / f"{name}.raw"
        bad.write_bytes(cut)
        with pytest.raises(MeasureError):
            read_raw(bad)


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_truncated_ngspice_raw_raises(tmp_path, rc_raws, kind):
    data = rc_raws[kind].read_bytes()
    for name, cut in truncations(data, kind == "binary").items():
        bad = tmp_path / f"{name}.raw"
        bad.write_bytes(cut)
        with pytest.raises(MeasureError):
            read_raw(bad)
    bad = tmp_path / "half.raw"                                    # cut in the tran plot
    bad.write_bytes(data[:len(data) // 3])
    with pytest.raises(MeasureError):
        read_raw(bad)


GARBLES = {
    "points_not_a_number": (b"No. Points: ", b"No. Points: x"),
    "unknown_line": (b"Flags: real\n", b"Flags: real\n\x13\x8e junk\n"),
    "bad_flags": (b"Flags: real", b"Flags: rael"),
    "fewer_variable_lines": (b"\t2\tv(inp)\tvoltage\n", b""),
    "variable_index": (b"\t1\tv(out)", b"\t7\tv(out)"),
    "more_points_than_data": (b"No. Points: ", b"No. Points: 9"),
    "fewer_points_than_data": (b"No. Variables: 3", b"No. Variables: 2"),
    "no_plotname": (b"Plotname: Transient Analysis\n", b""),
    "no_data_line": (b"Binary:\n", b"Bnary:\n"),
}


@pytest.mark.parametrize("name", sorted(GARBLES))
def test_garbled_header_raises(tmp_path, name):
    path = tmp_path / "g.raw"
    write_raw(path, [small_plots()[0]], binary=True)
    old, new = GARBLES[name]
    data = path.read_bytes()
    assert old in data
    path.write_bytes(data.replace(old, new, 1))
    with pytest.raises(MeasureError):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
def test_header_counts_fewer_points_than_the_data(tmp_path, binary):
    path = tmp_path / "p.raw"
    plot = small_plots()[0]
    write_raw(path, [plot], binary=binary)
    n = len(plot[2][0])
    data = path.read_bytes()
    path.write_bytes(data.replace(f"No. Points: {n}\n".encode(),
                                  f"No. Points: {n - 1}\n".encode(), 1))
    with pytest.raises(MeasureError):
        read_raw(path)


def test_garbage_file_raises(tmp_path):
    path = tmp_path / "noise.raw"
    path.write_bytes(np.random.default_rng(13).bytes(4000))
    with pytest.raises(MeasureError):
        read_raw(path)
    path.write_bytes(b"")
    with pytest.raises(MeasureError):
        read_raw(path)


# spicelib 1.6.4's RawRead reads the files of the next two tests without an
# error (it drops a plot cut in its header and ignores bytes after the last
# plot); read_raw checks the layout of the file itself

@pytest.mark.parametrize("binary", [True, False])
def test_cut_inside_a_later_header_raises(tmp_path, binary):
    path = tmp_path / "two.raw"
    write_raw(path, small_plots(), binary=binary)
    data = path.read_bytes()
    second = data.index(b"Title:", 1)
    for cut in (second + 6, second + 60, data.index(b"Variables:", second)):
        bad = tmp_path / f"cut_{cut}.raw"
        bad.write_bytes(data[:cut])
        with pytest.raises(MeasureError):
            read_raw(bad)


@pytest.mark.parametrize("binary", [True, False])
@pytest.mark.parametrize("tail", [b"\x00" * 8, b"1.5e-3\n", b"x" * 40, b"Title: cut\n"])
def test_stray_bytes_after_the_last_plot_raise(tmp_path, binary, tail):
    path = tmp_path / "two.raw"
    write_raw(path, small_plots(), binary=binary)
    assert len(read_raw(path)) == 2
    path.write_bytes(path.read_bytes() + tail)
    with pytest.raises(MeasureError):
        read_raw(path)


@pytest.mark.parametrize("binary", [True, False])
def test_repeated_names_after_another_plot(tmp_path, binary):
    path = tmp_path / "noise.raw"
    f = np.linspace(100, 8000, 11)
    name = "v(onoise_total_n.x1.nsg13_lv_nmos_flicker)"
    write_raw(path, [("Noise Spectral Density Curves",
                      [("frequency", "frequency"), ("onoise_spectrum", "voltage")],
                      [f, np.full_like(f, 1e-12)]),
                     ("Integrated Noise", [(name, "voltage"), (name, "voltage")],
                      [np.array([1e-12]), np.array([2e-12])])], binary=binary)
    with pytest.raises(MeasureError):
        read_raw(path)
    spectral, integrated = read_raw(path, repeats=True)
    assert np.array_equal(spectral["onoise_spectrum"], np.full_like(f, 1e-12))
    assert [v for v, _ in integrated.variables] == [name, name + "#2"]
    assert integrated.data[name][0] == 1e-12 and integrated.data[name + "#2"][0] == 2e-12


def test_cli_reads_ngspice_ascii(rc_raws):
    """ngspice starts an ASCII plot's header right after the last value of the
    plot before, which spicelib 1.6.4 alone loops on for ever: the command
    line must finish, inside the timeout of cli(), with the binary file's
    figure."""
    args = ["--sig", "v(out)", "--f0", 1000, "--periods", 5]
    ascii_dr = figures(cli("noise", rc_raws["ascii"], *args))["dr_db"]
    assert ascii_dr == pytest.approx(figures(cli("noise", rc_raws["binary"], *args))["dr_db"],
                                     abs=1e-9)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def test_cli_thd(tmp_path):
    t = nonuniform_grid(10e-3, 1 / F0 / 200, seed=14)
    y = harmonic_signal(t, [120e-9, 1.2e-9, 0.6e-9], [0.0, 0.5, 1.0])
    path = tmp_path / "thd.raw"
    write_raw(path, [tran_plot(t, nout=y)])
    got = figures(cli("thd", path, "--vec", "v(nout)", "--f0", 1000, "--periods", 5))
    assert list(got) == ["thd_pct"] and got["thd_pct"] == pytest.approx(1.118034, rel=1e-4)
    got = figures(cli("thd", path, "--vec", "nout", "--f0", 1000, "--periods", 5,
                      "--name", "thd240_pct"))
    assert list(got) == ["thd240_pct"]
    assert_failed(cli("thd", path, "--vec", "v(nothere)", "--f0", 1000, "--periods", 5))
    assert_failed(cli("thd", path, "--vec", "nout", "--f0", 1000, "--periods", 50))


def func_record(tmp_path, err_4k_db=0.0, sign=1.0):
    """200 Hz and 4 kHz, 50 nA peak each, through an ideal 1.6 kHz low-pass;
    the 4 kHz gain off by err_4k_db, the output times sign."""
    fc = 1600.0
    t = nonuniform_grid(10e-3, 2e-6, seed=15)
    x = 50e-9 * (np.sin(2 * np.pi * 200 * t) + np.sin(2 * np.pi * 4000 * t))
    y = np.zeros_like(t)
    for f, g in ((200.0, 1.0), (4000.0, 10 ** (err_4k_db / 20))):
        h = lowpass(f, fc)
        y += sign * g * 50e-9 * abs(h) * np.sin(2 * np.pi * f * t + np.angle(h))
    path = tmp_path / f"func_{err_4k_db}_{sign}.raw"
    write_raw(path, [tran_plot(t, iin=x, nout=y)])
    return path


def test_cli_func(tmp_path):
    args = ["--out", "nout", "--tones", "200,4000", "--fc", 1600, "--window", 5e-3]
    got = figures(cli("func", func_record(tmp_path), "--in", "iin", *args))
    assert list(got) == ["err_db"] and got["err_db"] == pytest.approx(0.0, abs=1e-4)
    got = figures(cli("func", func_record(tmp_path, 0.7), "--in", "iin", *args))
    assert got["err_db"] == pytest.approx(0.7, abs=1e-4)
    got = figures(cli("func", func_record(tmp_path, -0.4), "--in-amp", 50e-9, *args))
    assert got["err_db"] == pytest.approx(0.4, abs=1e-4)
    # an inverted output has the right gains and the wrong phase: a failure
    assert_failed(cli("func", func_record(tmp_path, 0.0, -1.0), "--in", "iin", *args))
    # a window that is not whole periods of 200 Hz
    bad = ["--out", "nout", "--tones", "200,4000", "--fc", 1600, "--window", 2.5e-3]
    assert_failed(cli("func", func_record(tmp_path), "--in", "iin", *bad))


def test_cli_settle(tmp_path):
    tau, t_en = 0.3e-3, 2e-3
    t = nonuniform_grid(12e-3, 5e-6, seed=16)
    idd = np.where(t < t_en, 5e-9, 1.2e-6 * (1 - np.exp(-(t - t_en) / tau)) + 5e-9)
    path = tmp_path / "startup.raw"
    write_raw(path, [tran_plot(t, idd=idd)])
    # 2% of the final 1.205 uA from 5 nA: (1.2 e) < 0.02 * 1.205
    want = tau * math.log(1.2 / (0.02 * 1.205)) * 1e3
    got = figures(cli("settle", path, "--vec", "idd", "--t0", t_en, "--name", "en_settle_ms"))
    assert list(got) == ["en_settle_ms"] and got["en_settle_ms"] == pytest.approx(want, rel=2e-3)
    got = figures(cli("settle", path, "--vec", "idd"))
    assert got["settle_ms"] == pytest.approx(want + t_en * 1e3, rel=2e-3)
    ring = tmp_path / "ring.raw"
    write_raw(ring, [tran_plot(t, idd=1e-6 * (1 + 0.5 * np.sin(2 * np.pi * 1e3 * t)))])
    assert_failed(cli("settle", ring, "--vec", "idd"))


def test_cli_settle_cut_at_t1(tmp_path):
    """A record run on past t1 (a step at the end of a start-up run) gives the
    figure of the record that ends at t1."""
    tau, t_en = 0.3e-3, 2e-3
    t = np.union1d(nonuniform_grid(12e-3, 5e-6, seed=19), [10e-3])    # a breakpoint
    idd = np.where(t < t_en, 5e-9, 1.2e-6 * (1 - np.exp(-(t - t_en) / tau)) + 5e-9)
    short = tmp_path / "short.raw"
    keep = t <= 10e-3
    write_raw(short, [tran_plot(t[keep], idd=idd[keep])])
    longer = tmp_path / "long.raw"
    write_raw(longer, [tran_plot(t, idd=idd + 0.3e-6 * (t > 10e-3))])
    args = ["--vec", "idd", "--t0", t_en, "--name", "en_settle_ms"]
    want = figures(cli("settle", short, *args))["en_settle_ms"]
    assert figures(cli("settle", longer, *args, "--t1", 10e-3))["en_settle_ms"] == \
        pytest.approx(want, rel=1e-9)
    # uncut, the record settles only at the jump (8 ms after t0)
    assert figures(cli("settle", longer, *args))["en_settle_ms"] == pytest.approx(8.0, abs=0.01)
    assert_failed(cli("settle", longer, *args, "--t1", 13e-3))


def test_cli_overshoot(tmp_path):
    wn = 2 * math.pi * 8000
    t = nonuniform_grid(4e-3, 0.5e-6, seed=17)
    up = np.where(t >= 1e-3, second_order_step(np.maximum(t - 1e-3, 0), 0.69, wn), 0.0)
    down = np.where(t >= 2.5e-3, second_order_step(np.maximum(t - 2.5e-3, 0), 0.5, wn), 0.0)
    y = 20e-9 * (up - down)
    path = tmp_path / "step.raw"
    write_raw(path, [tran_plot(t, nout=y)])
    got = figures(cli("overshoot", path, "--vec", "nout",
                      "--step", "1e-3:rise", "--step", "2.5e-3:fall"))
    assert got["overshoot_pct"] == pytest.approx(overshoot_of(0.5), rel=3e-3)
    assert_failed(cli("overshoot", path, "--vec", "nout",
                      "--step", "1e-3:fall", "--step", "2.5e-3:rise"))


@pytest.mark.parametrize("binary", [True, False])
def test_cli_fails_on_bad_raw(tmp_path, binary):
    path = tmp_path / "good.raw"
    t = nonuniform_grid(10e-3, 1 / F0 / 200, seed=18)
    write_raw(path, [tran_plot(t, nout=np.cos(2 * np.pi * F0 * t))], binary=binary)
    args = ["--vec", "nout", "--f0", 1000, "--periods", 5]
    assert figures(cli("thd", path, *args))["thd_pct"] < 1e-3
    data = path.read_bytes()
    for name, cut in truncations(data, binary).items():
        bad = tmp_path / f"{name}.raw"
        bad.write_bytes(cut)
        assert_failed(cli("thd", bad, *args))
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"No. Points: ", b"No. Points: 1x", 1))
    assert_failed(cli("thd", garbled, *args))
    assert_failed(cli("thd", tmp_path / "missing.raw", *args))
    assert_failed(cli("settle", tmp_path / "missing.raw", "--vec", "nout"))
    assert_failed(cli("noise", tmp_path / "missing.raw", "--sig", "nout", "--f0", 1000,
                      "--periods", 5))


def test_cli_noise_needs_a_noise_plot(rc_raws, tmp_path):
    # the tran plot alone: no .noise output to integrate
    plots = read_raw(rc_raws["binary"])
    tr = find_plot(plots, "Transient")
    path = tmp_path / "tran_only.raw"
    write_raw(path, [("Transient Analysis", tr.variables,
                      [tr.data[v] for v, _ in tr.variables])])
    assert_failed(cli("noise", path, "--sig", "out", "--f0", 1000, "--periods", 5))


@pytest.mark.parametrize("binary", [True, False])
def test_read_raw_name_with_spaces(tmp_path, binary):
    """ngspice separates a variable line's fields with tabs, and its per-device
    noise vectors have spaces in their names; such a name reads whole."""
    f = np.logspace(2, 4, 11)
    name = "onoise_n.x1.xr.nr1_body 1/f noise"
    plot = ("Noise Spectral Density Curves",
            [("frequency", "frequency"), (name, "voltage-density"),
             ("onoise_spectrum", "voltage-density")],
            [f, 1e-9 / np.sqrt(f), 2e-9 * np.ones_like(f)])
    path = tmp_path / "names.raw"
    write_raw(path, [plot], binary=binary)
    got = read_raw(path)[0]
    assert [v for v, _ in got.variables] == ["frequency", name, "onoise_spectrum"]
    assert np.allclose(got.data[name], 1e-9 / np.sqrt(f), rtol=1e-14, atol=0)


def test_ccvs_output_reads_two_resistors_noise(tmp_path):
    """R6: the benches' output (a noiseless CCVS of I(IOUTP) - I(IOUTN)) read by
    .noise gives the current noise of both shorted 10 Mohm resistors, 8kT/R."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed: the CCVS noise test cannot run")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    shutil.copy(CASES / "ccvs_noise.sp", tmp_path / "ccvs.sp")
    proc = subprocess.run([ngspice, "-b", "-r", "ccvs.raw", "ccvs.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120, check=False)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    spec = find_plot(read_raw(tmp_path / "ccvs.raw"), "Noise Spectral")
    density = np.asarray(spec["onoise_spectrum"])
    expected = math.sqrt(8 * KB * T27 / 10e6)                       # 57.6 fA/rtHz
    assert np.allclose(density, expected, rtol=1e-3)
    rms_noise = integrated_noise(spec.scale, density, 100.0, 8000.0)
    assert rms_noise == pytest.approx(expected * math.sqrt(7900.0), rel=1e-3)


def test_loop_gain_fragment_on_a_known_loop(tmp_path):
    """benches/loop_gain.ctl (double injection at a probe resistor) on a loop
    whose return ratio is known: its phase margin matches the analytic one."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed: the loop-gain test cannot run")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    (tmp_path / "benches").mkdir()
    shutil.copy(ROOT / "benches" / "loop_gain.ctl", tmp_path / "benches")
    shutil.copy(CASES / "loop_toy.sp", tmp_path / "toy.sp")
    proc = subprocess.run([ngspice, "-b", "toy.sp"], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120, check=False)
    assert proc.returncode == 0, proc.stdout + proc.stderr
    m = re.search(r"^lg_pm = (\S+)", proc.stdout, re.M)
    assert m, proc.stdout
    # the same loop, analytically, on a fine grid
    f = np.logspace(2, 9, 200001)
    s = 2j * np.pi * f
    za = 1 / (1 / 1e6 + s * 1e-12)
    zb = 1 / (s * 10e-12)
    r = 10e3
    t = 1e-3 * (1 / (1 / za + 1 / (r + zb))) * zb / (r + zb)
    k = np.argmax(np.abs(t) < 1)                 # first point under unity
    pm = 180 + np.degrees(np.angle(t[k]))
    assert 0 < pm < 180
    assert float(m.group(1)) == pytest.approx(pm, abs=0.5)


# ---------------------------------------------------------------------------
# noise contributors
# ---------------------------------------------------------------------------

# three devices as ngspice names them, each source's integrated output in A rms;
# PSP writes two sources named _flicker, and its own total is a wrong copy
NOISE_DEVICES = {
    "n.xdut.xdiv.xm17.nsg13_lv_pmos": (9e-11, {"idid": 4e-12, "igig": 2e-12,
                                                "flicker": 0.0, "flicker#": 1e-12}),
    "q.xdut.xint.xq19.qnpn13g2": (math.sqrt(11) * 1e-12, {"ic": 3e-12, "ib": 1e-12,
                                                          "rb": 1e-12}),
    "n.xdut.xint.xrr.nr1": (7e-11, {"body thermal noise": 2e-12, "body 1/f noise": 1e-12}),
}
NOISE_POWER = {"xdut.xdiv.xm17.nsg13_lv_pmos": 21e-24, "xdut.xint.xq19.qnpn13g2": 11e-24,
               "xdut.xint.xrr.nr1": 5e-24}


def integrated_plot(devices, total=None, reverse=False):
    """An integrated .noise plot (points-per-summary) of `devices`, with the
    input-referred copies that ngspice writes beside the output entries."""
    names, values = [], []
    power = 0.0
    for device, (own_total, sources) in devices.items():
        names.append(f"onoise_total_{device}")
        values.append(own_total)
        for source, value in sources.items():
            names.append(f"onoise_total_{device}_{source.rstrip('#')}")
            values.append(value)
            power += value ** 2
    if reverse:
        names, values = names[::-1], values[::-1]
    names = ["onoise_total"] + names
    values = [math.sqrt(power) if total is None else total] + values
    variables = [(f"v({n})", "voltage") for n in names]
    variables += [(f"i({n.replace('onoise', 'inoise')})", "current") for n in names]
    columns = [np.array([v]) for v in values] + [np.array([v * 1e3]) for v in values]
    return ("Integrated Noise", variables, columns)


def contributor_lines(proc):
    """The check line and the contributor lines: (rss, total, [(name, rms, pct)])."""
    assert proc.returncode == 0, proc.stderr
    assert not FIGURE_LINE.search(proc.stdout), proc.stdout
    lines = proc.stdout.splitlines()
    check = re.match(r"noise check passed: .* (\S+) A rms, onoise_total (\S+) A rms", lines[0])
    assert check, lines[0]
    rows = []
    for line in lines[1:]:
        m = re.fullmatch(r"contributor (\S+): (\S+) A rms \((\S+)% of power\)", line)
        assert m, line
        rows.append((m.group(1), float(m.group(2)), float(m.group(3))))
    return float(check.group(1)), float(check.group(2)), rows


@pytest.mark.parametrize("reverse", [False, True])
def test_contributors_known_answer(tmp_path, reverse):
    path = tmp_path / "noise_src.raw"
    write_raw(path, [integrated_plot(NOISE_DEVICES, reverse=reverse)])
    rss, total, rows = contributor_lines(cli("contributors", path))
    assert rss == pytest.approx(math.sqrt(37e-24), rel=1e-4)
    assert total == pytest.approx(math.sqrt(37e-24), rel=1e-4)
    want = sorted(NOISE_POWER, key=NOISE_POWER.get, reverse=True)
    assert [name for name, _, _ in rows] == want
    for name, value, pct in rows:
        assert value == pytest.approx(math.sqrt(NOISE_POWER[name]), rel=5e-3)
        assert pct == pytest.approx(100 * NOISE_POWER[name] / 37e-24, abs=0.05)
    _, _, rows = contributor_lines(cli("contributors", path, "--top", 2))
    assert [name for name, _, _ in rows] == want[:2]


def test_contributors_rss_check(tmp_path):
    # onoise_total 0.5% off passes; 2% off prints the check and no list
    good, bad = tmp_path / "good.raw", tmp_path / "bad.raw"
    write_raw(good, [integrated_plot(NOISE_DEVICES, total=1.005 * math.sqrt(37e-24))])
    write_raw(bad, [integrated_plot(NOISE_DEVICES, total=1.02 * math.sqrt(37e-24))])
    assert len(contributor_lines(cli("contributors", good))[2]) == 3
    proc = cli("contributors", bad)
    assert_failed(proc)
    assert "onoise_total" in proc.stderr and "no contributor list" in proc.stderr


def test_contributors_missing_or_garbled(tmp_path):
    path = tmp_path / "noise_src.raw"
    assert_failed(cli("contributors", path))
    write_raw(path, [integrated_plot(NOISE_DEVICES)])
    data = path.read_bytes()
    for name, cut in truncations(data, binary=True).items():
        bad = tmp_path / f"{name}.raw"
        bad.write_bytes(cut)
        assert_failed(cli("contributors", bad))
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(data.replace(b"Flags: real", b"Flags: rael", 1))
    assert_failed(cli("contributors", garbled))
    # a .noise without points-per-summary: onoise_total alone
    plain = tmp_path / "plain.raw"
    write_raw(plain, [("Integrated Noise", [("v(onoise_total)", "voltage"),
                                            ("i(inoise_total)", "current")],
                       [np.array([1e-11]), np.array([1e-8])])])
    assert_failed(cli("contributors", plain))
    # a spectral plot is not the integrated one
    spectral = tmp_path / "spectral.raw"
    f = np.linspace(100, 8000, 11)
    write_raw(spectral, [("Noise Spectral Density Curves",
                          [("frequency", "frequency"), ("onoise_spectrum", "voltage")],
                          [f, np.full_like(f, 1e-12)])])
    assert_failed(cli("contributors", spectral))


def test_device_noise_refuses():
    names = ["onoise_total", "onoise_total_r1", "onoise_total_r1_thermal"]
    with pytest.raises(MeasureError):
        device_noise(names, [1e-12, 1e-12, float("nan")])
    with pytest.raises(MeasureError):
        device_noise(names, [0.0, 0.0, 0.0])                       # no total
    with pytest.raises(MeasureError):
        device_noise(names[1:], [1e-12, 1e-12])                    # no onoise_total
    with pytest.raises(MeasureError):                               # a source of no device
        device_noise(names + ["onoise_total_r2.x_thermal"], [1e-12, 1e-12, 1e-12, 1e-12])


def test_device_noise_longest_device_both_orders():
    # r1 and r1_a are both devices: each source goes to the longer name it starts with
    entries = [("onoise_total", 5e-12), ("onoise_total_r1", 3e-12),
               ("onoise_total_r1_thermal", 3e-12), ("onoise_total_r1_a", 4e-12),
               ("onoise_total_r1_a_thermal", 4e-12), ("inoise_total_r1_thermal", 1.0)]
    for order in (entries, entries[::-1]):
        total, power, sources = device_noise(*zip(*order))
        assert total == 5e-12 and sources == 2
        assert power == pytest.approx({"r1": 9e-24, "r1_a": 16e-24})


def test_ranked_both_orders():
    for power in ({"a": 1.0, "b": 4.0, "c": 2.0}, {"c": 2.0, "b": 4.0, "a": 1.0}):
        assert ranked(power, 1) == [("b", 4.0)]
        assert ranked(power, 2) == [("b", 4.0), ("c", 2.0)]
        assert ranked(power, 10) == [("b", 4.0), ("c", 2.0), ("a", 1.0)]
    assert ranked({"b": 1.0, "a": 1.0}, 1) == [("a", 1.0)]          # equals by name
    with pytest.raises(MeasureError):
        ranked({"a": 1.0}, 0)


@pytest.mark.parametrize("binary", [True, False])
def test_read_raw_repeated_names(tmp_path, binary):
    path = tmp_path / "rep.raw"
    name = "v(onoise_total_n.x1.nsg13_lv_nmos_flicker)"
    write_raw(path, [("Integrated Noise", [(name, "voltage"), (name, "voltage")],
                      [np.array([0.0]), np.array([2e-12])])], binary=binary)
    with pytest.raises(MeasureError):
        read_raw(path)
    got = read_raw(path, repeats=True)[0]
    assert [v for v, _ in got.variables] == [name, name + "#2"]
    assert got.data[name + "#2"][0] == 2e-12

