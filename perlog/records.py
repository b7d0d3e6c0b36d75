"""PERLOG long records"""

import argparse
import json
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from perlog.measure import MeasureError, find_plot, integrated_noise, read_raw

CORNERS = ("tt", "slow_cold", "fast_hot")
SETTINGS = (1600.0, 8000.0)
F0 = 1000.0
AMPLITUDE = 120e-9
THD_LIMIT = 2.0
BAND = (100.0, 8000.0)
SWEEP_AMPLITUDES = [a * 1e-9 for a in (10, 15, 20, 30, 40, 60, 80, 100, 120, 150, 200, 240,
                                       300, 400, 500)]
SWEEP_FREQUENCIES = [100.0, 200.0, 400.0, 700.0, 1000.0, 2000.0, 4000.0, 8000.0]
SPECTRUM = np.logspace(1, 5, 81)
TABLE_FREQUENCIES = (10.0, 100.0, 1000.0, 10000.0, 100000.0)
SEARCH_CEILING = 4e-6

MODEL_RUN = "signoff sim signoff/perlog.toml model --corner tt,slow_cold,fast_hot -j 1"
NOISE_RUN = "signoff sim signoff/perlog.toml noise --corner tt"
SPECTRUM_RUN = "signoff sim records/perlog_records.toml noise_spectrum --corner tt"


class RecordError(Exception):
    """A record that could not be made; its message is the reason."""


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def noise_rms(psd, f1=BAND[0], f2=BAND[1], points=801):
    """rms of an output noise density psd(f) (A^2/Hz) from f1 to f2."""
    f = np.linspace(f1, f2, points)
    s = np.asarray(psd(f), dtype=float)
    if s.shape != f.shape or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise RecordError("the noise density is not a finite, non-negative array over the band")
    try:
        return integrated_noise(f, np.sqrt(s), f1, f2)
    except MeasureError as err:
        raise RecordError(f"noise integral: {err}") from err


def tone_rms(simulate, amplitude, f0=F0, fc=1600.0, periods=5):
    """Output rms (mean removed) of a settled f0 tone of the given peak, over
    whole periods, as the noise bench measures its signal."""
    settle = max(10.0 / (2.0 * math.pi * fc), 2.0 / f0)
    step = 1.0 / (f0 * 400)
    start = math.ceil(settle * f0) / f0
    t = np.arange(0.0, start + periods / f0 + step / 2, step)
    iin = amplitude * np.sin(2.0 * math.pi * f0 * t)
    out = np.asarray(simulate(t, iin)["iout"], dtype=float)
    if out.shape != t.shape or not np.all(np.isfinite(out)):
        raise RecordError("the model's output is not finite on the time grid")
    window = out[t >= start - step / 2][:-1]
    return float(np.sqrt(np.mean((window - window.mean()) ** 2)))


def dynamic_range_db(signal, noise):
    if not (signal > 0 and noise > 0):
        raise RecordError(f"signal {signal} or noise {noise} is not positive")
    return 20.0 * math.log10(signal / noise)


def worst_corner(values):
    """The corner with the lowest figure of {corner: figure}, and that figure."""
    if not values:
        raise RecordError("no corner has a figure")
    corner = min(sorted(values), key=lambda c: values[c])
    return corner, values[corner]


def crossing(amplitudes, thds, limit=THD_LIMIT):
    """The first rise of THD through limit in a sweep, in either order:
    (lower amplitude, upper amplitude, estimate), interpolated in log-log."""
    pairs = sorted(zip(amplitudes, thds))
    if len(pairs) < 2:
        raise RecordError("a THD sweep needs two points or more")
    amps = np.array([p[0] for p in pairs], dtype=float)
    vals = np.array([p[1] for p in pairs], dtype=float)
    if not (np.all(np.isfinite(amps)) and np.all(np.isfinite(vals))):
        raise RecordError("the THD sweep holds NaN or inf")
    if np.any(amps <= 0) or np.any(np.diff(amps) <= 0):
        raise RecordError("amplitudes must be positive and distinct")
    if vals[0] > limit:
        raise RecordError(f"THD is {vals[0]:.3g}% at {amps[0] * 1e9:.4g} nA, above {limit}% already")
    above = np.nonzero(vals > limit)[0]
    if len(above) == 0:
        raise RecordError(f"THD stays at or below {limit}% up to {amps[-1] * 1e9:.4g} nA")
    i = above[0]
    lo, hi, tlo, thi = amps[i - 1], amps[i], vals[i - 1], vals[i]
    if tlo > 0:
        frac = math.log(limit / tlo) / math.log(thi / tlo)
        return lo, hi, float(lo * (hi / lo) ** frac)
    return lo, hi, float(lo + (hi - lo) * (limit - tlo) / (thi - tlo))


def amplitude_at_limit(thd, amplitudes, limit=THD_LIMIT, ceiling=SEARCH_CEILING, tol=0.005):
    """The largest input below which THD stays under limit: the first crossing
    of the sweep, extended by doubling up to ceiling, then bisected in log
    amplitude down to tol. Returns (amplitude, sweep points)."""
    points = [(a, thd(a)) for a in sorted(amplitudes)]
    while max(v for _, v in points) <= limit and points[-1][0] * 2 <= ceiling:
        a = points[-1][0] * 2
        points.append((a, thd(a)))
    lo, hi, _ = crossing([p[0] for p in points], [p[1] for p in points], limit)
    tlo, thi = dict(points)[lo], dict(points)[hi]
    while hi / lo - 1 > tol:
        mid = math.sqrt(lo * hi)
        tmid = thd(mid)
        if tmid > limit:
            hi, thi = mid, tmid
        else:
            lo, tlo = mid, tmid
    return crossing([lo, hi], [tlo, thi], limit)[2], points


# ---------------------------------------------------------------------------
# runs
# ---------------------------------------------------------------------------

def find_one(root, pattern, what):
    """The single file under root that matches pattern."""
    hits = sorted(Path(root).glob(pattern))
    if not hits:
        raise RecordError(f"{what}: no {pattern} under {root}")
    if len(hits) > 1:
        raise RecordError(f"{what}: {len(hits)} files match {pattern} under {root}")
    return hits[0]


def printed_figures(log):
    """The `name = number` lines of a run log, each name once (the last)."""
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        m = re.fullmatch(r"\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*", line)
        if m:
            try:
                figures[m.group(1)] = float(m.group(2))
            except ValueError:
                continue
    return figures


def bench_thd(params_path):
    """The model's and the transistors' THD at the THD condition, as the model bench printed them."""
    log = Path(params_path).with_name("command.log")
    figures = printed_figures(log)
    names = ("model_thd_pct", "thd_pct", "thd_err_pp")
    if not all(n in figures for n in names):
        raise RecordError(f"model bench: {log} lacks {', '.join(n for n in names if n not in figures)}")
    return {n: figures[n] for n in names}


def transistor_noise(noise_dir):
    """Integrated output noise (A rms, 100 Hz to 8 kHz) and dr_db of the noise bench."""
    raw = find_one(noise_dir, "**/noise_src.raw", "noise bench")
    try:
        plot = find_plot(read_raw(raw, repeats=True), "Integrated Noise")
        total = float(plot.vector("onoise_total")[0])
    except (MeasureError, OSError, IndexError) as err:
        raise RecordError(f"noise bench: {raw}: {err}") from err
    if not (total > 0 and math.isfinite(total)):
        raise RecordError(f"noise bench: onoise_total {total} in {raw}")
    figures = printed_figures(raw.with_name("run.log"))
    if "dr_db" not in figures:
        raise RecordError(f"noise bench: no dr_db in {raw.with_name('run.log')}")
    return total, figures["dr_db"]


def transistor_spectrum(spectrum_dir):
    """Frequency and output noise density (A/sqrt(Hz)) of the noise_spectrum deck."""
    raw = find_one(spectrum_dir, "**/noise_spectrum.raw", "noise_spectrum deck")
    try:
        plot = find_plot(read_raw(raw), "Noise Spectral")
        f = np.asarray(plot.scale, dtype=float)
        d = np.abs(np.asarray(plot.vector("onoise_spectrum")))
    except (MeasureError, OSError) as err:
        raise RecordError(f"noise_spectrum deck: {raw}: {err}") from err
    if len(f) != len(SPECTRUM) or abs(f[0] - 10) > 0.01 or abs(f[-1] / 1e5 - 1) > 1e-4:
        raise RecordError(f"noise_spectrum deck: {raw} is not the 10 Hz to 100 kHz sweep")
    if not (np.all(np.isfinite(d)) and np.all(d > 0)):
        raise RecordError(f"noise_spectrum deck: {raw} holds a zero or non-finite density")
    return f, d


# ---------------------------------------------------------------------------
# the record book
# ---------------------------------------------------------------------------

class Book:
    """Records by name, each a result or a failure with its reason."""

    def __init__(self):
        self.entries = {}

    def run(self, name, make):
        print(f"records: {name} ...", flush=True)
        start = time.time()
        try:
            value = make()
        except Exception as err:  # noqa: BLE001
            # Write any error down as the record's failure, and go on.
            reason = str(err) if isinstance(err, RecordError) else f"{type(err).__name__}: {err}"
            print(f"records: {name} FAILED: {reason}", flush=True)
            self.entries[name] = {"ok": False, "reason": reason}
            return None
        print(f"records: {name} done in {time.time() - start:.1f} s", flush=True)
        self.entries[name] = {"ok": True, "value": value}
        return value

    def fail(self, name, reason):
        print(f"records: {name} FAILED: {reason}", flush=True)
        self.entries[name] = {"ok": False, "reason": reason}

    def get(self, name):
        entry = self.entries.get(name)
        return entry["value"] if entry and entry["ok"] else None

    def failures(self):
        return [(n, e["reason"]) for n, e in self.entries.items() if not e["ok"]]


class Distortion:
    """THD of one section at one setting against peak input, each amplitude
    simulated once."""

    def __init__(self, model, params, fc):
        self.model, self.params, self.fc = model, params, fc
        self.known = {}

    def __call__(self, amplitude):
        if amplitude not in self.known:
            self.known[amplitude] = float(self.model.thd_pct(self.params, amplitude, f0=F0, fc=self.fc))
        return self.known[amplitude]


def model_records(book, model, corner, params):
    """Every model record of one corner, class AB and class A."""
    sections = {"class AB": params}
    klass = book.run(f"{corner}: class A section", lambda: model.class_a_params(params))
    if klass is not None:
        sections["class A"] = klass

    for label, p in sections.items():
        thd = {fc: Distortion(model, p, fc) for fc in SETTINGS}

        # THD and noise spectrum at 1.6 kHz
        book.run(f"{corner}: THD against amplitude, {label}",
                 lambda thd=thd: [[a, thd[1600.0](a)] for a in SWEEP_AMPLITUDES])

        def spectrum(p=p):
            total, _ = model.noise_psd(p, SPECTRUM, fc=1600.0)
            return [float(x) for x in np.asarray(total, dtype=float)]
        book.run(f"{corner}: noise spectrum, {label}", spectrum)

        # dynamic range and range at each setting
        for fc in SETTINGS:
            def figures(p=p, fc=fc, thd=thd[fc]):
                tuned = model.tuned(p, fc)

                def run(t, i):
                    return model.simulate(tuned, t, i)
                noise = noise_rms(lambda f: model.noise_psd(p, f, fc=fc)[0])
                signal = tone_rms(run, AMPLITUDE, fc=fc)
                top, _ = amplitude_at_limit(thd, SWEEP_AMPLITUDES)
                top_signal = tone_rms(run, top, fc=fc)
                return {"noise_rms": noise, "signal_rms": signal,
                        "dr_db": dynamic_range_db(signal, noise), "thd_120n_pct": thd(AMPLITUDE),
                        "top_amplitude": top, "top_signal_rms": top_signal,
                        "range_db": dynamic_range_db(top_signal, noise)}
            book.run(f"{corner}: dynamic range at {fc / 1000:g} kHz, {label}", figures)

    def by_frequency():
        return [[f, float(model.thd_pct(params, AMPLITUDE, f0=f, fc=1600.0))] for f in SWEEP_FREQUENCIES]
    book.run(f"{corner}: THD against frequency, class AB", by_frequency)


def comparison(book, model, params, noise_dir, spectrum_dir):
    """The model's noise at tt against the transistors' (noise bench, noise_spectrum deck)."""
    def integrated():
        total, dr = transistor_noise(noise_dir)
        mine = noise_rms(lambda f: model.noise_psd(params, f, fc=1600.0)[0])
        return {"transistors_rms": total, "transistors_dr_db": dr, "model_rms": mine,
                "difference_db": 20.0 * math.log10(mine / total)}
    book.run("tt: integrated noise, model against transistors", integrated)

    def spectrum():
        f, density = transistor_spectrum(spectrum_dir)
        total, _ = model.noise_psd(params, f, fc=1600.0)
        mine = np.sqrt(np.asarray(total, dtype=float))
        diff = 20.0 * np.log10(mine / density)
        band = (f >= BAND[0]) & (f <= BAND[1])
        return {"f": [float(x) for x in f], "transistors": [float(x) for x in density],
                "model": [float(x) for x in mine], "difference_db": [float(x) for x in diff],
                "band_spread_db": float(diff[band].max() - diff[band].min()),
                "transistors_band_rms": integrated_noise(f, density, *BAND)}
    book.run("tt: noise spectrum, model against transistors", spectrum)


# ---------------------------------------------------------------------------
# the page
# ---------------------------------------------------------------------------

def _na(x):
    return f"{x * 1e9:.4g}"


def _cell(book, name, pick):
    value = book.get(name)
    return "failed" if value is None else pick(value)


def page(book, runs):
    lines = [
        "# PERLOG records",
        "",
        "This page is generated by `make model` (`python3 -m perlog.records`) and is",
        "rewritten on each run. Do not edit it by hand. It holds the records that are too",
        "long for CI: THD sweeps, noise spectra and dynamic range from the Python model",
        "(`perlog/model.py`) with the fitted parameters of each corner, the same for a",
        "class-A log-domain section with ideal devices at equal quiescent current, and the",
        "model's noise against the transistors' at tt. A record that failed is listed as",
        "failed, with its reason, at the end of the page.",
        "",
        "## Runs",
        "",
        "| run | command | used for |",
        "|---|---|---|",
    ]
    for corner in CORNERS:
        lines.append(f"| model, {corner} parameters | `{MODEL_RUN}` "
                     f"| `model_params.json`: {runs['params'].get(corner, 'not found')} |")
    lines += [
        f"| transistors, noise bench, tt | `{NOISE_RUN}` | integrated noise and dr_db |",
        f"| transistors, noise_spectrum deck, tt | `{SPECTRUM_RUN}` | noise density, 10 Hz to 100 kHz |",
        "",
        "The transistor runs simulate split_loop and div_loop from their extracted layout",
        "and the other blocks from their schematics, as the sign-off does.",
        "",
        "## THD against amplitude",
        "",
        "Model, 1 kHz input, fc 1.6 kHz, with each corner's parameters.",
        "",
    ]
    head = "| peak input (nA) |"
    rule = "|---|"
    for corner in CORNERS:
        head += f" {corner} AB (%) | {corner} A (%) |"
        rule += "---|---|"
    lines += [head, rule]
    for k, amp in enumerate(SWEEP_AMPLITUDES):
        row = f"| {_na(amp)} |"
        for corner in CORNERS:
            for label in ("class AB", "class A"):
                row += " " + _cell(book, f"{corner}: THD against amplitude, {label}",
                                   lambda v: f"{v[k][1]:.3g}") + " |"
        lines.append(row)

    lines += ["", "## THD against frequency", "",
              "Model, 120 nA peak input, fc 1.6 kHz, class AB.", "",
              "| input (Hz) | " + " | ".join(f"{c} (%)" for c in CORNERS) + " |",
              "|---|" + "---|" * len(CORNERS)]
    for k, f in enumerate(SWEEP_FREQUENCIES):
        lines.append(f"| {f:g} | " + " | ".join(
            _cell(book, f"{c}: THD against frequency, class AB", lambda v: f"{v[k][1]:.3g}")
            for c in CORNERS) + " |")

    lines += ["", "## Dynamic range", "",
              "Model. The dynamic range is the output rms of a 1 kHz, 120 nA peak input over",
              "the output noise integrated from 100 Hz to 8 kHz. The range is the same with the",
              "input at the top of the range, the smallest peak at which THD at 1 kHz reaches",
              "2%. The class-A section has the same quiescent output current (2 Ir), C and fc,",
              "and ideal devices with shot noise only. The model is held to the transistors only",
              "at 120 nA peak and the 1.6 kHz setting (row model_thd), so the figures at 8 kHz and",
              "far above 120 nA are the model's alone.", "",
              "| corner | fc (kHz) | section | noise (pA rms) | THD at 120 nA (%) | DR at 120 nA (dB) "
              "| top of range (nA peak) | range (dB) |",
              "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for fc in SETTINGS:
            for label in ("class AB", "class A"):
                name = f"{corner}: dynamic range at {fc / 1000:g} kHz, {label}"
                v = book.get(name)
                if v is None:
                    lines.append(f"| {corner} | {fc / 1000:g} | {label} | failed | failed | failed "
                                 "| failed | failed |")
                else:
                    lines.append(f"| {corner} | {fc / 1000:g} | {label} | {v['noise_rms'] * 1e12:.1f} "
                                 f"| {v['thd_120n_pct']:.3g} | {v['dr_db']:.1f} | {_na(v['top_amplitude'])} "
                                 f"| {v['range_db']:.1f} |")
    lines += ["", "| corner | fc (kHz) | range that class AB gains (dB) |", "|---|---|---|"]
    for corner in CORNERS:
        for fc in SETTINGS:
            ab = book.get(f"{corner}: dynamic range at {fc / 1000:g} kHz, class AB")
            a = book.get(f"{corner}: dynamic range at {fc / 1000:g} kHz, class A")
            gain = "failed" if ab is None or a is None else f"{ab['range_db'] - a['range_db']:.1f}"
            lines.append(f"| {corner} | {fc / 1000:g} | {gain} |")

    # worst corner of each figure
    lines += ["", "| fc (kHz) | section | lowest DR at 120 nA (dB) | lowest range (dB) |", "|---|---|---|---|"]
    for fc in SETTINGS:
        for label in ("class AB", "class A"):
            found = {c: book.get(f"{c}: dynamic range at {fc / 1000:g} kHz, {label}") for c in CORNERS}
            found = {c: v for c, v in found.items() if v is not None}
            cells = []
            for key in ("dr_db", "range_db"):
                if len(found) < len(CORNERS):
                    cells.append("failed")
                else:
                    corner, value = worst_corner({c: v[key] for c, v in found.items()})
                    cells.append(f"{value:.1f} ({corner})")
            lines.append(f"| {fc / 1000:g} | {label} | {cells[0]} | {cells[1]} |")

    lines += ["", "## Noise spectra", "",
              "Model, output noise density at fc 1.6 kHz, in pA/sqrt(Hz).", "",
              "| frequency (Hz) | " + " | ".join(f"{c} AB | {c} A" for c in CORNERS) + " |",
              "|---|" + "---|---|" * len(CORNERS)]
    for f in TABLE_FREQUENCIES:
        k = int(np.argmin(abs(SPECTRUM - f)))
        cells = []
        for corner in CORNERS:
            for label in ("class AB", "class A"):
                cells.append(_cell(book, f"{corner}: noise spectrum, {label}",
                                   lambda v: f"{math.sqrt(v[k]) * 1e12:.3g}"))
        lines.append(f"| {f:g} | " + " | ".join(cells) + " |")

    lines += ["", "## Model against transistors", "",
              "THD at 1 kHz, 120 nA peak, fc 1.6 kHz, as the model bench printed it (row model_thd).",
              "The transistors' figure comes from the bench's model_thd deck.", "",
              "| corner | model (%) | transistors (%) | difference (pp) |", "|---|---|---|---|"]
    for corner in CORNERS:
        t = book.get(f"{corner}: THD, model against transistors")
        lines.append(f"| {corner} | failed | failed | failed |" if t is None else
                     f"| {corner} | {t['model_thd_pct']:.3g} | {t['thd_pct']:.3g} | {t['thd_err_pp']:.3g} |")
    lines += ["", "Output noise at tt, from the model with the tt parameters and from the noise bench.", ""]
    v = book.get("tt: integrated noise, model against transistors")
    mine = book.get("tt: dynamic range at 1.6 kHz, class AB")
    if v is None:
        lines.append("The integrated noise comparison failed (see the failures below).")
    else:
        dr = "failed" if mine is None else f"{mine['dr_db']:.1f}"
        lines += ["| figure | model, tt parameters | transistors, noise bench, tt | model minus transistors |",
                  "|---|---|---|---|",
                  f"| output noise, 100 Hz to 8 kHz (pA rms) | {v['model_rms'] * 1e12:.1f} "
                  f"| {v['transistors_rms'] * 1e12:.1f} | {v['difference_db']:+.2f} dB |",
                  f"| dynamic range at 120 nA, fc 1.6 kHz (dB) | {dr} | {v['transistors_dr_db']:.1f} | |"]
    s = book.get("tt: noise spectrum, model against transistors")
    lines.append("")
    if s is None:
        lines.append("The spectrum comparison failed (see the failures below).")
    else:
        lines += ["The spectrum's shape is compared by the difference in dB at each frequency.",
                  f"Over 100 Hz to 8 kHz that difference spans {s['band_spread_db']:.2f} dB. "
                  f"The noise_spectrum deck's density integrates to {s['transistors_band_rms'] * 1e12:.1f} pA rms "
                  "over the same band.", "",
                  "| frequency (Hz) | model (pA/sqrt(Hz)) | transistors (pA/sqrt(Hz)) | difference (dB) |",
                  "|---|---|---|---|"]
        for f in TABLE_FREQUENCIES:
            k = int(np.argmin(abs(np.array(s["f"]) - f)))
            lines.append(f"| {f:g} | {s['model'][k] * 1e12:.3g} | {s['transistors'][k] * 1e12:.3g} "
                         f"| {s['difference_db'][k]:+.2f} |")

    lines += ["", "## Failures", ""]
    failed = book.failures()
    if not failed:
        lines.append("No record failed.")
    else:
        lines += ["| record | reason |", "|---|---|"]
        lines += [f"| {n} | {r.replace('|', '/')} |" for n, r in failed]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def collect(runs, model):
    """Every record, from the runs under runs/ and the model module."""
    runs = Path(runs)
    book = Book()
    params = {}
    for corner in CORNERS:
        path = book.run(f"{corner}: model parameters",
                        lambda c=corner: str(find_one(runs / "model", f"**/{c}/model_params.json",
                                                      f"model bench at {c}")))
        if path is not None:
            p = book.run(f"{corner}: load parameters", lambda path=path: model.load_params(path))
            if p is not None:
                params[corner] = (path, p)

    for corner in CORNERS:
        if corner in params:
            book.run(f"{corner}: THD, model against transistors", lambda c=corner: bench_thd(params[c][0]))
            model_records(book, model, corner, params[corner][1])
    if "tt" in params:
        comparison(book, model, params["tt"][1], runs / "noise", runs / "noise_spectrum")
    else:
        book.fail("tt: integrated noise, model against transistors", "no model parameters at tt")
        book.fail("tt: noise spectrum, model against transistors", "no model parameters at tt")
    return book, {"params": {c: params[c][0] for c in params}}


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m perlog.records", description="PERLOG long records")
    ap.add_argument("--runs", default="build/records", help="folder of the model, noise and noise_spectrum runs")
    ap.add_argument("--out", default="doc/records.md")
    ap.add_argument("--data", default="build/records/records.json")
    ap.add_argument("--page-only", action="store_true", help="rewrite the page from --data, running nothing")
    args = ap.parse_args(argv)

    # rewrite the page alone from the last run's data
    if args.page_only:
        data = json.loads(Path(args.data).read_text())
        book = Book()
        book.entries = data["records"]
        Path(args.out).write_text(page(book, data["runs"]))
        print(f"records: wrote {args.out} from {args.data}", flush=True)
        return 1 if book.failures() else 0

    from perlog import model

    book, meta = collect(args.runs, model)
    Path(args.out).write_text(page(book, meta))
    Path(args.data).parent.mkdir(parents=True, exist_ok=True)
    data = {"generated_by": "make model (python3 -m perlog.records)", "runs": meta,
            "spectrum_hz": [float(f) for f in SPECTRUM], "records": book.entries}
    Path(args.data).write_text(json.dumps(data, indent=1))
    print(f"records: wrote {args.out} and {args.data}", flush=True)

    failed = book.failures()
    if failed:
        print(f"records: {len(failed)} records failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
