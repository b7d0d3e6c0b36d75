"""PERLOG datasheet plots"""

import argparse
import json
import re
import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from perlog.measure import MeasureError, find_plot, half_peaks, read_raw, thd_pct  # noqa: E402
from perlog.records import CORNERS, RecordError, find_one, printed_figures  # noqa: E402

SIZE = (6.4, 4.2)
DPI = 100
MAX_BYTES = 60_000
# THD below 0.001% is drawn at 0.001%: a section without distortion sits at
# the FFT's rounding floor, which would stretch the log axis.
FLOOR = 1e-3
ITUNE_NA = (0, 2, 5, 10, 20, 35, 50, 70, 100)
TEMPS_C = (0, 10, 20, 27, 40, 55, 70)
THD_HZ = {"1k6": (100, 200, 500, 1000, 1600), "8k": (100, 300, 1000, 2000, 4000, 8000)}
SETTING_KHZ = {"1k6": 1.6, "8k": 8.0}
OVERLOAD_ENDS = (6e-3, 11e-3, 16e-3)
OVERLOAD_PEAKS_NA = (240, 480, 1000)
COLORS = {"tt": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
MARKERS = {"tt": "o", "slow_cold": "^", "fast_hot": "v"}


class PlotError(Exception):
    """A plot that could not be drawn; its message is the reason."""


# ---------------------------------------------------------------------------
# inputs
# ---------------------------------------------------------------------------

def record(data, name):
    entry = data["records"].get(name)
    if entry is None:
        raise PlotError(f"records.json has no record '{name}'")
    if not entry["ok"]:
        raise PlotError(f"record '{name}' failed: {entry['reason']}")
    return entry["value"]


def swept(log, pattern):
    """(x, y) of the figures in a run log whose names match pattern, by x."""
    rx = re.compile(pattern)
    pairs = []
    for name, value in printed_figures(log).items():
        m = rx.fullmatch(name)
        if m:
            pairs.append((float(m.group(1)), value))
    if len(pairs) < 2:
        raise PlotError(f"{log}: fewer than two figures match {pattern}")
    return np.array(sorted(pairs)).T


def fc_sweep(root, corner):
    log = find_one(root, f"**/fc_sweep/{corner}/run.log", f"fc_sweep deck at {corner}")
    return swept(log, r"fc_(\d+)n_khz")


def fc_temp(root):
    log = find_one(root, "**/fc_temp/tt/run.log", "fc_temp deck at tt")
    return swept(log, r"fc_(\d+)c_khz")


def startup(root, corner):
    raw = find_one(root, f"**/startup_curve/{corner}/startup_curve.raw", f"startup_curve deck at {corner}")
    try:
        plot = find_plot(read_raw(raw), "Transient")
        return plot.scale, -plot.vector("i(vdd)"), plot.vector("nout")
    except (MeasureError, OSError) as err:
        raise PlotError(f"{raw}: {err}") from err


def run_log(root, bench, corner):
    return find_one(root, f"**/{bench}/{corner}/run.log", f"{bench} deck at {corner}")


def transient(raw, vectors):
    try:
        plot = find_plot(read_raw(raw), "Transient")
        return (plot.scale,) + tuple(plot.vector(v) for v in vectors)
    except (MeasureError, OSError) as err:
        raise PlotError(f"{raw}: {err}") from err


def overload_run(root, corner):
    """Time, output and input of the overload deck, and each part's half peaks."""
    raw = find_one(root, f"**/overload/{corner}/overload.raw", f"overload deck at {corner}")
    t, out, inp = transient(raw, ("nout", "i(vsig)"))
    try:
        peaks = [half_peaks(t, out, 1000.0, 2, end) for end in OVERLOAD_ENDS]
    except MeasureError as err:
        raise PlotError(f"{raw}: {err}") from err
    return t, out, inp, np.array(peaks)


def thd_sweep(root, setting, corner):
    """{frequency: THD %} of a curves deck at 120 nA peak, over the last 4 periods of each run."""
    log = run_log(root, f"curves_{setting}", corner)
    found = {}
    for f in THD_HZ[setting]:
        raw = log.with_name(f"curves_{setting}_{f}.raw")
        if not raw.exists():
            continue
        t, out = transient(raw, ("nout",))
        try:
            found[f] = thd_pct(t, out, float(f), 4)
        except MeasureError as err:
            print(f"plots: {raw}: no THD ({err})", flush=True)
    if not found:
        raise PlotError(f"{log.parent}: no THD point")
    return found


def phase_run(root, corner):
    """Frequency, phase of Iout/Iin in degrees, and the corner found in kHz, at the 8 kHz setting."""
    log = run_log(root, "curves_8k", corner)
    fc = printed_figures(log).get("fc_khz")
    raw = log.with_name("curves_8k_ac.raw")
    if fc is None or not raw.exists():
        raise PlotError(f"{log.parent}: no phase (no corner found, or the op at rest was refused)")
    try:
        plot = find_plot(read_raw(raw), "AC")
        f = np.real(plot.scale)
        phase = np.degrees(np.unwrap(np.angle(plot.vector("nout"))))
    except (MeasureError, OSError) as err:
        raise PlotError(f"{raw}: {err}") from err
    return f, phase, fc


def supply(root, setting, corner):
    """ITUNE in nA and the supply current at rest in uA, each None where the deck printed none."""
    try:
        figures = printed_figures(run_log(root, f"curves_{setting}", corner))
    except RecordError:
        figures = {}
    return figures.get("itune_na"), figures.get("idd_ua")


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def new(title, source):
    fig, ax = plt.subplots(figsize=SIZE, dpi=DPI)
    ax.set_title(title, fontsize=10)
    fig.text(0.99, 0.01, source, ha="right", va="bottom", fontsize=7, color="0.35")
    ax.grid(True, which="both", color="0.9", linewidth=0.6)
    return fig, ax


def save(fig, path, colors=None):
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(path, dpi=DPI)
    plt.close(fig)

    # reduce a busy figure to a palette of a few colours to keep the PNG small
    if colors:
        from PIL import Image
        with Image.open(path) as image:
            small = image.convert("RGB").quantize(colors)
        small.save(path, optimize=True)
    size = Path(path).stat().st_size
    if size > MAX_BYTES:
        raise PlotError(f"{path} is {size} bytes, over {MAX_BYTES}")
    return size


def finish(fig, ax, xlabel, ylabel, path, place="best"):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.legend(fontsize=8, loc=place)
    return save(fig, path)


def thd_amplitude(data, path):
    fig, ax = new("THD at 1 kHz against peak input, fc 1.6 kHz",
                  "model with each corner's fitted parameters (make model); perlog/plots.py")
    for corner in CORNERS:
        ab = np.array(record(data, f"{corner}: THD against amplitude, class AB")).T
        ax.loglog(ab[0] * 1e9, np.maximum(ab[1], FLOOR), "-" + MARKERS[corner], ms=4, color=COLORS[corner],
                  label=f"class AB, {corner}")
    a = np.array(record(data, "tt: THD against amplitude, class A")).T
    ax.loglog(a[0] * 1e9, np.maximum(a[1], FLOOR), "--s", ms=3, color="0.3",
              label="class A, ideal devices, same Iq, C and fc, tt")
    ax.text(0.02, 0.03, "THD under 0.001% drawn at 0.001%", transform=ax.transAxes, fontsize=7)
    ax.axhline(2.0, color="0.5", linewidth=0.8, linestyle=":")
    ax.set_ylim(FLOOR, 100)
    return finish(fig, ax, "peak input current (nA)", "THD (%)", path, place="upper left")


def noise_spectrum(data, path):
    fig, ax = new("Output noise density, fc 1.6 kHz",
                  "model: make model; transistors: noise_spectrum deck, leaves extracted; perlog/plots.py")
    f = np.array(data["spectrum_hz"])
    for corner in CORNERS:
        psd = np.array(record(data, f"{corner}: noise spectrum, class AB"))
        ax.loglog(f, np.sqrt(psd) * 1e12, color=COLORS[corner], label=f"model, {corner}")
    entry = data["records"].get("tt: noise spectrum, model against transistors")
    if entry and entry["ok"]:
        v = entry["value"]
        ax.loglog(v["f"], np.array(v["transistors"]) * 1e12, "k.", ms=4, label="transistors, tt")
    else:
        reason = entry["reason"] if entry else "no record"
        print(f"plots: {path}: no transistor spectrum ({reason})", flush=True)
        ax.text(0.02, 0.03, "transistor spectrum not available", transform=ax.transAxes, fontsize=8)
    ax.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    ax.yaxis.set_minor_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    return finish(fig, ax, "frequency (Hz)", "output noise (pA/sqrt(Hz))", path)


def missing(found, expected, unit, what="fc"):
    """A legend note for the points of a sweep that gave no figure."""
    gone = [x for x in expected if x not in set(found)]
    return f" (no {what} at {', '.join(f'{x:g}' for x in gone)} {unit})" if gone else ""


def corner_runs(fetch, path, left_out, need_one=True):
    """fetch(corner) at each corner that has a run; the others go to left_out."""
    found = {}
    for corner in CORNERS:
        try:
            found[corner] = fetch(corner)
        except (PlotError, RecordError) as err:
            print(f"plots: {path}: {corner} left out: {err}", flush=True)
            left_out.append(f"{path}: {corner}")
    if not found and need_one:
        raise PlotError("no corner has a run")
    return found


def absent(found):
    gone = [c for c in CORNERS if c not in found]
    return f" (no run at {', '.join(gone)})" if gone else ""


def fc_itune(root, path, left_out):
    found = corner_runs(lambda c: fc_sweep(root, c), path, left_out)
    fig, ax = new("Corner frequency against ITUNE",
                  "transistors, leaves extracted: fc_sweep deck (make plots)" + absent(found) + "; perlog/plots.py")
    for corner, (itune, fc) in found.items():
        note = missing(itune, ITUNE_NA, "nA")
        if note:
            print(f"plots: {path}: {corner}{note}", flush=True)
        ax.plot(itune, fc, "-o", ms=3, color=COLORS[corner], label=corner + note)
    for level in (1.6, 8.0):
        ax.axhline(level, color="0.5", linewidth=0.8, linestyle=":")
    ax.set_xlim(0, 100)
    return finish(fig, ax, "ITUNE (nA)", "fc (kHz)", path)


def fc_temperature(root, path):
    fig, ax = new("Corner frequency against temperature, 1.6 kHz setting at 27 C",
                  "transistors, tt, leaves extracted: fc_temp deck (make plots); perlog/plots.py")
    temp, fc = fc_temp(root)
    note = missing(temp, TEMPS_C, "C")
    if note:
        print(f"plots: {path}: tt{note}", flush=True)
    ax.plot(temp, fc, "-o", ms=4, color=COLORS["tt"], label="tt, 1.3 V" + note)
    ax.axhspan(1.45, 1.75, color="0.93", zorder=0, label="1.45 to 1.75 kHz")
    ax.set_ylim(1.4, 1.8)
    return finish(fig, ax, "temperature (C)", "fc (kHz)", path)


def stacked(title, deck, found):
    """Two panels over one time or frequency axis, with the source line."""
    fig, (top, bottom) = plt.subplots(2, 1, figsize=SIZE, dpi=DPI, sharex=True)
    top.set_title(title, fontsize=10)
    fig.text(0.99, 0.01, f"transistors, leaves extracted: {deck} deck (make plots)" + absent(found) + "; perlog/plots.py",
             ha="right", va="bottom", fontsize=7, color="0.35")
    return fig, top, bottom


def start_up(root, path, left_out):
    found = corner_runs(lambda c: startup(root, c), path, left_out)
    fig, top, bottom = stacked("Start-up after a 10 us supply ramp, ITUNE 0, C from 0 V", "startup_curve", found)
    for corner, (t, idd, iout) in found.items():
        top.plot(t * 1e3, idd * 1e6, color=COLORS[corner], label=corner)
        bottom.plot(t * 1e3, iout * 1e9, color=COLORS[corner], label=corner)
    for ax in (top, bottom):
        ax.axvline(2.0, color="0.5", linewidth=0.8, linestyle=":")
    top.set_ylabel("supply current (uA)")
    bottom.set_ylabel("output (nA)")
    bottom.set_xlabel("time (ms)")
    for ax in (top, bottom):
        ax.grid(True, color="0.9", linewidth=0.6)
    top.legend(fontsize=8)
    return save(fig, path)


def overload(root, path, left_out):
    found = corner_runs(lambda c: overload_run(root, c), path, left_out)
    fig = plt.figure(figsize=(SIZE[0], 5.2), dpi=DPI)
    grid = fig.add_gridspec(2, 3, height_ratios=(1, 1))
    parts = [fig.add_subplot(grid[0, k]) for k in range(3)]
    peaks_ax = fig.add_subplot(grid[1, :])
    fig.suptitle("Overload at 1 kHz, fc 1.6 kHz", fontsize=10)
    fig.text(0.99, 0.01, "transistors, leaves extracted: overload deck (make plots)" + absent(found) + "; perlog/plots.py",
             ha="right", va="bottom", fontsize=7, color="0.35")

    # draw the last period of each part
    for k, (ax, end, peak) in enumerate(zip(parts, OVERLOAD_ENDS, OVERLOAD_PEAKS_NA)):
        for n, (corner, (t, out, inp, _)) in enumerate(found.items()):
            span = (t >= end - 1e-3) & (t <= end)
            if n == 0:
                ax.plot((t[span] - end + 1e-3) * 1e3, inp[span] * 1e9, color="0.7", linewidth=0.7, label="input")
            width = 1.8 if corner == "tt" else 0.9
            ax.plot((t[span] - end + 1e-3) * 1e3, out[span] * 1e9, color=COLORS[corner], linewidth=width, label=corner)
        ax.set_title(f"input {peak} nA peak, last period", fontsize=8)
        ax.set_ylim(-600, 600)
        ax.set_xlabel("time in period (ms)", fontsize=8)
        ax.tick_params(labelsize=7)
        ax.grid(True, color="0.9", linewidth=0.6)
        if k:
            ax.tick_params(labelleft=False)
    parts[0].set_ylabel("current (nA)", fontsize=8)
    parts[0].legend(fontsize=6, loc="lower left")

    # draw each half's peak against the input's
    for corner, (_, _, _, peaks) in found.items():
        peaks_ax.plot(OVERLOAD_PEAKS_NA, peaks[:, 0] * 1e9, "-" + MARKERS[corner], ms=4, color=COLORS[corner],
                      label=f"{corner}, positive half")
        peaks_ax.plot(OVERLOAD_PEAKS_NA, peaks[:, 1] * 1e9, "--" + MARKERS[corner], ms=4, color=COLORS[corner],
                      mfc="none", label=f"{corner}, negative half")
    peaks_ax.set_ylim(0, 400)
    peaks_ax.set_xlabel("input peak (nA)", fontsize=8)
    peaks_ax.set_ylabel("output peak (nA)", fontsize=8)
    peaks_ax.tick_params(labelsize=7)
    peaks_ax.grid(True, color="0.9", linewidth=0.6)
    peaks_ax.legend(fontsize=6, ncol=3, loc="lower right")
    return save(fig, path, colors=64)


def thd_frequency(root, path, left_out):
    fig, ax = new("THD against frequency at 120 nA peak",
                  "transistors, leaves extracted: curves_1k6 and curves_8k decks (make plots); perlog/plots.py")
    drawn = 0
    for setting, style in (("1k6", "-"), ("8k", "--")):
        found = corner_runs(lambda c: thd_sweep(root, setting, c), path, left_out, need_one=False)
        for corner in CORNERS:
            label = f"fc {SETTING_KHZ[setting]:g} kHz, {corner}"
            if corner not in found:
                ax.plot([], [], style, color=COLORS[corner], label=label + " (no run)")
                continue
            points = found[corner]
            note = missing(points, THD_HZ[setting], "Hz", "THD")
            if note:
                print(f"plots: {path}: {label}{note}", flush=True)
                left_out.append(f"{path}: {label}{note}")
            for f, value in points.items():
                print(f"plots: {path}: {label}: THD {value:.3g}% at {f} Hz", flush=True)
            ax.loglog(list(points), [max(v, FLOOR) for v in points.values()], style + MARKERS[corner], ms=4,
                      color=COLORS[corner], mfc="none" if setting == "8k" else None, label=label + note)
            drawn += 1
    if not drawn:
        raise PlotError("no setting has a run")
    ax.axhline(2.0, color="0.5", linewidth=0.8, linestyle=":")
    ax.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    ax.yaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    ax.set_xlabel("input frequency (Hz)")
    ax.set_ylabel("THD (%)")
    ax.legend(fontsize=7, loc="upper left")
    return save(fig, path, colors=64)


def phase_8k(root, path, left_out):
    found = corner_runs(lambda c: phase_run(root, c), path, left_out)
    fig, top, bottom = stacked("Phase of Iout/Iin at rest, fc 8 kHz", "curves_8k", found)
    for corner, (f, phase, fc) in found.items():
        ideal = -np.degrees(np.arctan(f / (fc * 1e3)))
        lag = np.interp(8000.0, f, ideal - phase)
        print(f"plots: {path}: {corner}: fc {fc:.4g} kHz, {lag:.3g} degrees behind a first-order section at 8 kHz",
              flush=True)
        top.semilogx(f, phase, color=COLORS[corner], label=corner)
        top.semilogx(f, ideal, ":", color=COLORS[corner], linewidth=0.8)
        bottom.semilogx(f, ideal - phase, color=COLORS[corner], label=f"{corner}, {lag:.1f} deg at 8 kHz")
    top.plot([], [], ":", color="0.4", linewidth=0.8, label="first order at the corner found")
    for ax in (top, bottom):
        ax.axvline(8000.0, color="0.5", linewidth=0.8, linestyle=":")
        ax.grid(True, which="both", color="0.9", linewidth=0.6)
    top.set_ylabel("phase (deg)")
    bottom.set_ylabel("lag behind first order (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.xaxis.set_major_formatter(matplotlib.ticker.FormatStrFormatter("%g"))
    top.legend(fontsize=7, loc="lower left")
    bottom.legend(fontsize=7, loc="upper left")
    return save(fig, path, colors=64)


def supply_table(root, left_out):
    """The supply currents at rest as the datasheet's table rows, a missing run marked."""
    rows = ["| Corner | ITUNE at 1.6 kHz (nA) | IDD at 1.6 kHz (uA) | ITUNE at 8 kHz (nA) | IDD at 8 kHz (uA) |",
            "|---|---|---|---|---|"]
    for corner in CORNERS:
        cells = []
        for setting in ("1k6", "8k"):
            itune, idd = supply(root, setting, corner)
            cells.append("no run" if itune is None else f"{itune:#.3g}")
            cells.append("no run" if idd is None else f"{idd:.2f}")
            if idd is None:
                left_out.append(f"supply current: curves_{setting} at {corner}")
        rows.append(f"| {corner} | {' | '.join(cells)} |")
    return rows


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m perlog.plots", description="PERLOG datasheet plots")
    ap.add_argument("--data", default="build/records/records.json", help="written by make model")
    ap.add_argument("--runs", default="build/records", help="folder of the record decks' runs")
    ap.add_argument("--out", default="doc")
    args = ap.parse_args(argv)
    out = Path(args.out)
    runs = Path(args.runs)

    data = None
    try:
        data = json.loads(Path(args.data).read_text())
    except (OSError, ValueError) as err:
        print(f"plots: cannot read {args.data} ({err}); run make model first", flush=True)

    left_out = []
    jobs = [
        ("thd_amplitude.png", lambda p: thd_amplitude(data, p), True),
        ("noise_spectrum.png", lambda p: noise_spectrum(data, p), True),
        ("fc_itune.png", lambda p: fc_itune(runs, p, left_out), False),
        ("fc_temperature.png", lambda p: fc_temperature(runs, p), False),
        ("startup.png", lambda p: start_up(runs, p, left_out), False),
        ("overload.png", lambda p: overload(runs, p, left_out), False),
        ("thd_frequency.png", lambda p: thd_frequency(runs, p, left_out), False),
        ("phase_8k.png", lambda p: phase_8k(runs, p, left_out), False),
    ]
    failed = 0
    for name, draw, needs_data in jobs:
        path = out / name
        if needs_data and data is None:
            print(f"plots: {path} FAILED: no records data", flush=True)
            failed += 1
            continue
        try:
            size = draw(path)
        except (PlotError, RecordError, KeyError, ValueError, IndexError) as err:
            plt.close("all")
            print(f"plots: {path} FAILED: {err}", flush=True)
            failed += 1
            continue
        print(f"plots: {path} ({size // 1000} kB)", flush=True)

    # print the supply currents for the datasheet's table
    print("plots: supply current at rest (curves_1k6 and curves_8k decks, leaves extracted)", flush=True)
    for row in supply_table(runs, left_out):
        print(f"plots: {row}", flush=True)
    if failed or left_out:
        print(f"plots: {failed} plots failed, {len(left_out)} corners left out", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
