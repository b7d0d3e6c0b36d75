"""PERLOG measurements"""

import argparse
import logging
import math
import re
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from spicelib import RawRead

__all__ = [
    "MeasureError", "Plot", "read_raw", "find_plot", "thd_pct", "tone_amplitude",
    "gain_error_db", "corner_freq", "rms", "integrated_noise",
    "lowpass_gain_db", "dynamic_range_db", "settle_time", "overshoot_pct", "worst",
    "half_peaks", "step_change", "peak_abs", "overload_figures",
    "device_noise", "ranked", "main",
]

USAGE = """\
    python3 -m perlog.measure KIND RAWFILE [options]

It prints only `name = value` lines (contributors: plain lines that hold no
'='), and only when every step succeeded;
otherwise it prints one error line on stderr (containing no '=') and exits 1
(2 for a bad command line). Vector names are matched without regard to case;
a bare node name `nout` also finds `v(nout)`. A plot is chosen with
`--plot N` (0-based index in the file); by default the last plot of the kind
the measurement needs (Transient Analysis, or Noise Spectral Density Curves).

thd        --vec V --f0 HZ --periods N [--t1 S] [--nharm 9] [--name thd_pct|thd240_pct|thd4k_pct] [--plot N]
           THD of V over the N whole periods of f0 that end at t1 (default:
           the end of the record). Prints thd_pct (or the name given).

func       --out V (--in V | --in-amp A) --tones HZ,HZ,... --fc HZ --window S
           [--t1 S] [--plot N[,N...]] [--phase-tol DEG]
           Gain of each tone, out over in, over the window [t1 - S, t1], which
           must hold whole periods of every tone (5 ms holds 200 Hz and 4 kHz).
           With --in the phase of each gain must also lie within --phase-tol
           (default 45 degrees) of the ideal -atan(f/fc): an inverted output
           (the R1 sign fault) is a failure, not a figure. --plot takes one
           index for all tones or one a tone. Prints err_db.

settle     --vec V [--t0 S] [--t1 S] [--tol 0.02] [--final X] [--hold 0.1]
           [--name settle_ms|en_settle_ms|ovl_settle_ms|pre_settle_ms|ramp_settle_ms|bo_settle_ms] [--plot N]
           Settling time of V counted from t0 (the ramp or EN edge; default the
           start of the record), in ms; the record before t0 and after t1
           (default its end) is ignored. Prints settle_ms (or the name given).

overload   --out V --in V --f0 HZ --ends S,S,... --periods N --step S --size A
           [--window S] [--plot N]
           Each half's peak of out and in over the N whole periods of f0 that
           end at each part's end; the first part is the reference. Prints
           gain_max (out peak over in peak, the largest over every part and
           half), clip_min (each later part's half peak over the reference's
           same half, the smallest), balance_pct (|p+ - p-| over their mean in
           the later parts, the largest) and step_err_na (|settled change of
           out - size| for the step at --step, the change taken between the
           --window before the step and the --window at the record's end).

step       RAW [RAW ...] --vec V --at S[,S...] --size A [--window S]
           [--name start_step_na|restart_step_na]
           |settled change - size| in nA of each record's step at its time in
           --at (one a file), the change taken as for overload. Prints the
           largest.

click      RAW [RAW ...] --vec V --to S[,S...] [--name start_click_na|restart_click_na]
           Peak |V| in nA from each record's start to its time in --to (one a
           file). Prints the largest.

overshoot  --vec V --step T:rise --step T:fall [...] [--plot N]
           Each edge's record runs from its time to the next edge (or the end);
           its final level is the mean of its last 2%. Prints the largest
           overshoot as overshoot_pct.

noise      --sig V --f0 HZ --periods N --onoise V [--f1 100] [--f2 8000]
           [--t1 S] [--plot N] [--noise-raw FILE] [--noise-plot N]
           Signal: rms of V, mean removed, over the N whole periods of f0
           ending at t1. Noise: the .noise output density V integrated from
           f1 to f2 (from --noise-raw if the .noise run wrote its own file).
           Prints dr_db.

contributors  [--top 10] [--tol 0.01] [--plot N]
           The integrated .noise plot (.noise with a points-per-summary
           argument, written whole) summed device by device from each device's
           own sources; ngspice's total of an OSDI device (PSP, r3_cmc) is
           wrong and is skipped. Fails unless the root-sum-square of every
           source lies within --tol of onoise_total. Prints that check, then
           the --top largest devices in A rms (the benches' 1 V/A output)
           with their share of the power, as `contributor NAME: ...` lines.
"""

class MeasureError(Exception):
    """A figure could not be measured: bad input, or a failed condition."""


# ---------------------------------------------------------------------------
# ngspice raw files
# ---------------------------------------------------------------------------

@dataclass
class Plot:
    """One plot of a raw file: its header and one numpy array per variable.

    Real plots hold float arrays; complex plots hold complex arrays, except
    the frequency scale, which is stored as its real part.
    """
    title: str
    date: str
    name: str
    flags: tuple
    variables: list                       # [(name, type), ...] in file order
    data: dict = field(repr=False)        # name -> np.ndarray
    dims: tuple = ()

    @property
    def npoints(self):
        return len(self.data[self.variables[0][0]])

    @property
    def scale(self):
        """The first variable (time, frequency, sweep)."""
        return self.data[self.variables[0][0]]

    @property
    def is_complex(self):
        return "complex" in self.flags

    def vector(self, name):
        """A vector by name, without regard to case; `x` also finds `v(x)`."""
        want = name.strip().lower()
        for vname, _ in self.variables:
            if vname.lower() == want:
                return self.data[vname]
        for vname, _ in self.variables:
            if vname.lower() == f"v({want})":
                return self.data[vname]
        have = ", ".join(v for v, _ in self.variables)
        raise MeasureError(f"plot '{self.name}' has no vector '{name}' (it has: {have})")

    __getitem__ = vector


@dataclass
class _Span:
    """A plot's checked header and where its header and data lie in the file."""
    head: dict
    flags: tuple
    dims: tuple
    variables: list
    npoints: int
    binary: bool
    header_start: int
    data_start: int
    data_end: int


_HEADER_KEYS = ("title", "date", "plotname", "flags", "no. variables",
                "no. points", "dimensions", "command", "option")
_VAR_LINE = re.compile(r"^\s+(\d+)\s+(\S+)\s+([A-Za-z][\w-]*)((?:\s+\w+=\S+)*)\s*$")
# ngspice separates the fields with tabs; a name may then hold spaces
# (per-device noise vectors: "onoise_n.x1.xr.nr1_body 1/f noise")
_VAR_LINE_TAB = re.compile(r"^\s*(\d+)\t([^\t]+)\t([A-Za-z][\w-]*)((?:\s+\w+=\S+)*)\s*$")
_DATA_LINE = re.compile(rb"^(Binary|Values):[ \t]*\r?\n", re.M | re.I)   # ends a header
_TEXT_LINE = re.compile(rb"^[ \t]*[A-Za-z]", re.M)       # ends an ASCII values block

# spicelib logs warnings of its own: keep them off stderr, where an error
# line must never read as a figure
logging.getLogger("spicelib").addHandler(logging.NullHandler())
logging.getLogger("spicelib").propagate = False


def _parse_header(lines, where, repeats=False):
    """Header lines, then the variable lines: (head, flags, dims, variables, npoints).
    With repeats, the k-th copy of a repeated name (k >= 2) is renamed NAME#k."""
    head = {"title": "", "date": "", "command": [], "option": []}
    seen = set()
    it = iter(lines)
    for line in it:
        if not line.strip():
            continue
        key, sep, value = line.partition(":")
        key_l = key.strip().lower()
        if key_l == "variables" and sep and not value.strip():
            break
        if not sep or key_l not in _HEADER_KEYS:
            raise MeasureError(f"{where}: garbled header line {line[:60]!r}")
        value = value.strip()
        if key_l in ("command", "option"):
            head[key_l].append(value)
        elif key_l in seen:
            raise MeasureError(f"{where}: header repeats '{key.strip()}'")
        else:
            head[key_l] = value
            seen.add(key_l)
    else:
        raise MeasureError(f"{where}: header has no 'Variables:' line")

    for key in ("plotname", "flags", "no. variables", "no. points"):
        if key not in head:
            raise MeasureError(f"{where}: header lacks '{key}'")
    try:
        nvars = int(head["no. variables"])
        npoints = int(head["no. points"])
    except ValueError:
        raise MeasureError(f"{where}: header counts are not integers") from None
    if nvars < 1 or npoints < 1:
        raise MeasureError(f"{where}: plot '{head['plotname']}' holds "
                           f"{nvars} variables and {npoints} points")
    flags = tuple(head["flags"].lower().split())
    if not flags or any(f not in ("real", "complex", "padded", "unpadded") for f in flags) \
            or (("real" in flags) == ("complex" in flags)):
        raise MeasureError(f"{where}: garbled flags {head['flags']!r}")
    if "unpadded" in flags:
        raise MeasureError(f"{where}: unpadded raw files are not supported")
    dims = ()
    if "dimensions" in head:
        try:
            dims = tuple(int(d) for d in head["dimensions"].split(","))
        except ValueError:
            raise MeasureError(f"{where}: garbled dimensions") from None
        if math.prod(dims) != npoints:
            raise MeasureError(f"{where}: dimensions disagree with the number of points")

    variables = []
    for i, line in enumerate(it):
        m = _VAR_LINE_TAB.match(line) or _VAR_LINE.match(line)
        if not m or int(m.group(1)) != i:
            raise MeasureError(f"{where}: garbled variable line {line[:60]!r}")
        variables.append((m.group(2), m.group(3).lower()))
    if len(variables) != nvars:
        raise MeasureError(f"{where}: {len(variables)} variable lines, header says {nvars}")
    if repeats:
        seen = {}
        for i, (vname, vtype) in enumerate(variables):
            k = seen[vname.lower()] = seen.get(vname.lower(), 0) + 1
            if k > 1:
                variables[i] = (f"{vname}#{k}", vtype)
    if len({v.lower() for v, _ in variables}) != nvars:
        raise MeasureError(f"{where}: repeated variable names")
    return head, flags, dims, variables, npoints


def _layout(blob, path, repeats):
    """Every plot's checked header and the extent of its data, as a list of _Span.

    spicelib reads the values but passes much that is not a whole ngspice raw
    file (unknown header lines and flags, miscounted variables, a plot cut in
    its header, a number cut short, bytes left over): the file is walked here
    first, and every byte of it must belong to a plot."""
    spans = []
    pos = 0
    while blob[pos:].strip():
        where = f"{path}, plot {len(spans)}"

        # find the header's end
        m = _DATA_LINE.search(blob, pos)
        if not m:
            raise MeasureError(f"{where}: no 'Binary:' or 'Values:' line (garbled or cut header)")
        try:
            header_text = blob[pos:m.start()].decode("utf-8")
        except UnicodeDecodeError:
            raise MeasureError(f"{where}: garbled header (not text)") from None
        head, flags, dims, variables, npoints = _parse_header(
            header_text.splitlines(), where, repeats)
        nvars = len(variables)
        start = m.end()
        binary = m.group(1).lower() == b"binary"

        # find the data's end
        if binary:
            nbytes = npoints * nvars * (16 if "complex" in flags else 8)
            end = start + nbytes
            if end > len(blob):
                raise MeasureError(f"{where}: binary block cut: {len(blob) - start} bytes, "
                                   f"header needs {nbytes}")
        else:
            nxt = _TEXT_LINE.search(blob, start)
            end = nxt.start() if nxt else len(blob)
            if not blob[start:end].endswith(b"\n"):
                # ngspice ends every value line: a cut file may end in a number
                raise MeasureError(f"{where}: values cut inside a line (truncated)")
            tokens = len(blob[start:end].split())
            if tokens != npoints * (nvars + 1):
                raise MeasureError(f"{where}: {tokens} value tokens, header needs "
                                   f"{npoints} points of {nvars + 1} (truncated or garbled)")

        # check what follows: another plot's header or nothing
        rest = blob[end:].lstrip()
        if rest and not rest[:6].lower() == b"title:":
            raise MeasureError(f"{where}: stray data after the plot (garbled or mis-sized)")
        spans.append(_Span(head, flags, dims, variables, npoints, binary, pos, start, end))
        pos = end
    if not spans:
        raise MeasureError(f"{path}: no plot in the raw file")
    return spans


def _spicelib_copy(blob, spans):
    """The file as spicelib can read it: each plot's variable lines carry the
    names of its span (NAME#k for a repeated name), and each ASCII values
    block ends in a blank line. The data is copied unchanged."""
    out = []
    for span in spans:
        lines = blob[span.header_start:span.data_start].decode("utf-8").splitlines()
        first = next(i for i, line in enumerate(lines) if line.strip().lower() == "variables:") + 1
        for i, (vname, vtype) in enumerate(span.variables):
            lines[first + i] = f"\t{i}\t{vname}\t{vtype}"
        out.append(("\n".join(lines) + "\n").encode("utf-8"))
        out.append(blob[span.data_start:span.data_end])
        if not span.binary:
            out.append(b"\n")
    return b"".join(out)


def _spicelib_plots(source, spans, path):
    """The plots of `source` as spicelib reads them, checked against the spans."""
    try:
        raw = RawRead(source, traces_to_read=None, dialect="ngspice", verbose=False)
        found = raw.plots
        if len(found) != len(spans):
            raise MeasureError(f"{path}: spicelib finds {len(found)} plots, "
                               f"the file holds {len(spans)}")
        plots = []
        for k, (span, plot) in enumerate(zip(spans, found)):
            where = f"{path}, plot {k}"
            names = [v for v, _ in span.variables]
            if (plot.get_plot_name() != span.head["plotname"] or plot.nPoints != span.npoints
                    or list(plot.get_trace_names()) != names):
                raise MeasureError(f"{where}: spicelib reads another header than the file's")
            plot.read_trace_data(set(names))

            # copy each vector out of spicelib
            cplx = "complex" in span.flags
            data = {}
            for j, (vname, vtype) in enumerate(span.variables):
                col = np.array(plot.get_trace(j).data)
                if col.shape != (span.npoints,):
                    raise MeasureError(f"{where}: {vname} holds {col.size} points, "
                                       f"header says {span.npoints}")
                if cplx and vtype == "frequency":
                    col = col.real.copy()
                data[vname] = col
            plots.append(Plot(title=span.head["title"], date=span.head["date"],
                              name=span.head["plotname"], flags=span.flags,
                              variables=span.variables, data=data, dims=span.dims))
    except MeasureError:
        raise
    except Exception as exc:                    # noqa: BLE001 - spicelib raises many kinds
        raise MeasureError(f"{path}: spicelib cannot read it "
                           f"({type(exc).__name__}: {exc})") from None
    return plots


def read_raw(path, repeats=False):
    """Read an ngspice raw file (binary or ASCII, real or complex, one or more
    plots) with spicelib's RawRead and return a list of Plot. Raises
    MeasureError on a missing file, a garbled header, or data shorter or
    longer than the header says. A repeated vector name is garbled too, unless
    repeats is set: PSP names two of its noise sources `_flicker`, so the
    integrated noise plot repeats names, and the k-th copy is then kept as
    NAME#k."""
    try:
        with open(path, "rb") as fh:
            blob = fh.read()
    except OSError as exc:
        raise MeasureError(f"cannot read raw file {path}: {exc.strerror}") from None
    if not blob:
        raise MeasureError(f"{path}: empty raw file")
    spans = _layout(blob, path, repeats)

    # read binary files as they are
    numbered = repeats and any("#" in vname for span in spans for vname, _ in span.variables)
    if not numbered and all(span.binary for span in spans):
        return _spicelib_plots(path, spans, path)

    # read a copy otherwise, because spicelib keys vectors by name (a repeated
    # name fails) and loops for ever on an ASCII plot that a header follows
    # without a blank line between them, as ngspice writes it (spicelib 1.6.4)
    with tempfile.TemporaryDirectory(prefix="perlog_raw_") as folder:
        copy = Path(folder) / "copy.raw"
        copy.write_bytes(_spicelib_copy(blob, spans))
        return _spicelib_plots(copy, spans, path)


def find_plot(plots, kind, index=None):
    """The plot at `index`, or the last one whose name starts with `kind`
    (e.g. 'Transient', 'AC', 'Noise Spectral'); it must be of that kind."""
    if index is not None:
        if not -len(plots) <= index < len(plots):
            raise MeasureError(f"no plot {index}: the file holds {len(plots)}")
        pl = plots[index]
        if not pl.name.lower().startswith(kind.lower()):
            raise MeasureError(f"plot {index} is '{pl.name}', not {kind}")
        return pl
    for pl in reversed(plots):
        if pl.name.lower().startswith(kind.lower()):
            return pl
    raise MeasureError(f"no {kind} plot in the file")


# ---------------------------------------------------------------------------
# records on ngspice's non-uniform time grid
# ---------------------------------------------------------------------------

def _record(t, y):
    """Checked float arrays: same length, finite, time non-decreasing.
    A repeated time point (ngspice at a breakpoint) keeps its last sample."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y)
    if np.iscomplexobj(y):
        raise MeasureError("a time record must be real")
    y = y.astype(float)
    if t.ndim != 1 or t.shape != y.shape:
        raise MeasureError("time and values differ in shape")
    if len(t) < 2:
        raise MeasureError("a record needs at least two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise MeasureError("the record holds NaN or inf")
    step = np.diff(t)
    if np.any(step < 0):
        raise MeasureError("time is not monotonic")
    keep = np.append(step > 0, True)
    t, y = t[keep], y[keep]
    if len(t) < 2:
        raise MeasureError("a record needs at least two distinct times")
    return t, y


def _whole_periods(t, f, periods, t1=None):
    """Start and end of `periods` whole periods of f ending at t1 (default the
    record's end); periods=None takes as many as fit."""
    if not (f > 0 and math.isfinite(f)):
        raise MeasureError(f"bad frequency {f}")
    end = t[-1] if t1 is None else float(t1)
    if not t[0] < end <= t[-1] * (1 + 1e-12):
        raise MeasureError("window end lies outside the record")
    end = min(end, t[-1])
    fit = math.floor((end - t[0]) * f * (1 + 1e-9))
    if periods is None:
        periods = fit
    if periods != int(periods) or periods < 1:
        raise MeasureError(f"periods must be a whole number of at least 1, not {periods}")
    periods = int(periods)
    if fit < 1:
        raise MeasureError("the record holds less than one whole period")
    if periods > fit:
        raise MeasureError(f"the record holds {fit} whole periods, {periods} asked")
    return max(end - periods / f, t[0]), end, periods


def _uniform(t, y, start, end, n):
    """y resampled at n uniform points on [start, end) (cubic spline through
    the record's points; ngspice's time step is not uniform)."""
    lo = max(np.searchsorted(t, start) - 3, 0)
    hi = min(np.searchsorted(t, end) + 3, len(t))
    ts, ys = t[lo:hi], y[lo:hi]
    grid = start + (end - start) * np.arange(n) / n
    from scipy.interpolate import CubicSpline   # here: a slow import, only where used
    if len(ts) < 4:
        return grid, np.interp(grid, ts, ys)
    return grid, CubicSpline(ts, ys)(grid)


def _samples_per_period(t, start, end, periods, nharm):
    """Uniform samples a period: at least 256, at least twice the record's own
    density in the window, and more than 2 nharm (Nyquist)."""
    inside = np.count_nonzero((t >= start) & (t <= end))
    return max(256, 4 * nharm, 2 * math.ceil(inside / periods))


def _segment(t, y, t0, t1):
    """The record on [t0, t1], with its ends interpolated onto t0 and t1."""
    t0 = t[0] if t0 is None else float(t0)
    t1 = t[-1] if t1 is None else float(t1)
    if not (t[0] <= t0 < t1 <= t[-1]):
        raise MeasureError(f"window [{t0:g}, {t1:g}] is empty or outside the record "
                           f"[{t[0]:g}, {t[-1]:g}]")
    inner = (t > t0) & (t < t1)
    ts = np.concatenate(([t0], t[inner], [t1]))
    ys = np.concatenate(([np.interp(t0, t, y)], y[inner], [np.interp(t1, t, y)]))
    return ts, ys


def _integral(t, y):
    """integral y dt by the trapezoid rule on a non-uniform grid."""
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t)))


def _mean(t, y):
    """Time average over the record: integral y dt / (t1 - t0)."""
    return _integral(t, y) / (t[-1] - t[0])


def _final_value(t, y, fraction=0.02):
    """The final value: mean of the last `fraction` of the record's span."""
    ts, ys = _segment(t, y, t[-1] - fraction * (t[-1] - t[0]), t[-1])
    return _mean(ts, ys)


# ---------------------------------------------------------------------------
# figures
# ---------------------------------------------------------------------------

def _spectrum_bins(t, y, f0, periods, nharm, t1=None):
    """Complex amplitudes of harmonics 1..nharm of f0 over whole periods at the
    end of the record: X_k = (2/N) sum y_n exp(-j 2 pi k f0 t_n)."""
    t, y = _record(t, y)
    start, end, periods = _whole_periods(t, f0, periods, t1)
    m = _samples_per_period(t, start, end, periods, nharm)
    n = m * periods
    grid, yu = _uniform(t, y, start, end, n)
    spec = np.fft.rfft(yu) * 2.0 / n
    # bin k*periods is harmonic k; rotate the phase to absolute time t = 0
    k = np.arange(1, nharm + 1)
    return spec[k * periods] * np.exp(-2j * np.pi * k * f0 * start)


def thd_pct(t, y, f0, periods=None, nharm=9, t1=None):
    """THD in percent: sqrt(sum_{k=2..nharm} A_k^2) / A_1 * 100, over a whole
    number of periods of f0 ending at the end of the record (or at t1)."""
    if nharm < 2 or nharm != int(nharm):
        raise MeasureError("nharm must be a whole number of at least 2")
    amp = np.abs(_spectrum_bins(t, y, f0, periods, int(nharm), t1))
    if not amp[0] > 0:
        raise MeasureError("no fundamental in the record")
    return 100.0 * math.sqrt(np.sum(amp[1:] ** 2)) / amp[0]


def tone_amplitude(t, y, f, periods=None, t1=None):
    """Peak amplitude A and phase phi (radians) of y ~ A cos(2 pi f t + phi),
    t absolute, from a single-bin DFT over whole periods of f at the end of
    the record (or ending at t1)."""
    x = _spectrum_bins(t, y, f, periods, 1, t1)[0]
    return float(abs(x)), float(np.angle(x))


def lowpass_gain_db(f, fc):
    """Ideal first-order low-pass gain: 20 log10(1 / sqrt(1 + (f/fc)^2))."""
    return -10.0 * math.log10(1.0 + (f / fc) ** 2)


def gain_error_db(tones, gains, fc):
    """Largest |20 log10|gain| - ideal first-order low-pass gain dB| over the
    tones (Hz) and their measured gains (linear, out over in; complex allowed)."""
    tones = list(tones)
    gains = list(gains)
    if not tones or len(tones) != len(gains):
        raise MeasureError("gain_error_db needs one gain a tone")
    if not (fc > 0 and math.isfinite(fc)):
        raise MeasureError(f"bad fc {fc}")
    errs = []
    for f, g in zip(tones, gains):
        g = abs(g)
        if not (g > 0 and math.isfinite(g)) or not (f > 0 and math.isfinite(f)):
            raise MeasureError(f"bad gain {g} at {f} Hz")
        errs.append(20.0 * math.log10(g) - lowpass_gain_db(f, fc))
    return abs(worst(errs)[0])


def corner_freq(f, mag, ref=None, drop_db=10.0 * math.log10(2.0)):
    """-3 dB (half-power) frequency of a low-pass from an .ac sweep: the first
    frequency where the gain falls drop_db below ref (default: the gain at
    the lowest frequency), interpolated linearly in dB against log f. A
    crossing not inside the sweep raises."""
    f = np.asarray(f, dtype=float)
    mag = np.abs(np.asarray(mag))
    if f.ndim != 1 or f.shape != mag.shape or len(f) < 2:
        raise MeasureError("frequency and gain differ in shape, or too few points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(mag))):
        raise MeasureError("the sweep holds NaN or inf")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must be positive and rising")
    if np.any(mag <= 0):
        raise MeasureError("zero gain in the sweep")
    db = 20.0 * np.log10(mag)
    ref_db = db[0] if ref is None else 20.0 * math.log10(abs(ref))
    target = ref_db - drop_db
    below = np.nonzero(db < target)[0]
    if db[0] <= target:
        raise MeasureError("the sweep starts at or below the -3 dB level")
    if len(below) == 0:
        raise MeasureError("the gain never falls 3 dB inside the sweep")
    i = below[0]
    lf = np.log10(f[i - 1:i + 1])
    frac = (db[i - 1] - target) / (db[i - 1] - db[i])
    return float(10.0 ** (lf[0] + frac * (lf[1] - lf[0])))


def rms(t, y, t0=None, t1=None, remove_mean=False):
    """rms of y over [t0, t1] on a non-uniform grid (trapezoid):
    sqrt(integral (y - mean)^2 dt / (t1 - t0)), the mean removed if asked."""
    t, y = _record(t, y)
    ts, ys = _segment(t, y, t0, t1)
    if remove_mean:
        ys = ys - _mean(ts, ys)
    return float(math.sqrt(_mean(ts, ys ** 2)))


def _powerlaw_area(f, s):
    """integral of s(f) df, s a power law between neighbouring points:
    s = s_i (f/f_i)^a, a = ln(s_i+1/s_i) / ln(f_i+1/f_i) (exact for flat and
    for 1/f^n segments); a segment that touches zero is a trapezoid."""
    f0, f1, s0, s1 = f[:-1], f[1:], s[:-1], s[1:]
    area = 0.5 * (s0 + s1) * (f1 - f0)
    pos = (s0 > 0) & (s1 > 0)
    r = f1[pos] / f0[pos]
    a = np.log(s1[pos] / s0[pos]) / np.log(r)
    near = np.abs(a + 1.0) < 1e-9
    with np.errstate(divide="ignore", invalid="ignore"):
        pl = np.where(near, s0[pos] * f0[pos] * np.log(r),
                      s0[pos] * f0[pos] / (a + 1.0) * (r ** (a + 1.0) - 1.0))
    area[pos] = pl
    return float(np.sum(area))


def _powerlaw_at(f, s, x):
    """s at frequency x, interpolated as a power law (linear in log-log)."""
    i = int(np.clip(np.searchsorted(f, x) - 1, 0, len(f) - 2))
    if s[i] > 0 and s[i + 1] > 0:
        a = math.log(s[i + 1] / s[i]) / math.log(f[i + 1] / f[i])
        return s[i] * (x / f[i]) ** a
    return float(np.interp(x, f, s))


def integrated_noise(f, density, f1, f2):
    """rms noise from f1 to f2 of a spectral density in V/sqrt(Hz) (or A/sqrt(Hz)):
    sqrt(integral density^2 df), the square interpolated as a power law
    between the sweep's points (as ngspice's own noise integral does)."""
    f = np.asarray(f, dtype=float)
    d = np.asarray(density)
    if np.iscomplexobj(d):
        raise MeasureError("a noise density must be real")
    d = d.astype(float)
    if f.ndim != 1 or f.shape != d.shape or len(f) < 2:
        raise MeasureError("frequency and density differ in shape, or too few points")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(d))):
        raise MeasureError("the noise sweep holds NaN or inf")
    if np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise MeasureError("frequency must be positive and rising")
    if np.any(d < 0):
        raise MeasureError("negative noise density")
    if not (f1 < f2):
        raise MeasureError(f"bad band {f1} to {f2} Hz")
    tol = 1e-9 * f[-1]
    if f1 < f[0] - tol or f2 > f[-1] + tol:
        raise MeasureError(f"band {f1:g} to {f2:g} Hz is not inside the sweep "
                           f"{f[0]:g} to {f[-1]:g} Hz")
    f1, f2 = max(f1, f[0]), min(f2, f[-1])
    s = d ** 2
    inner = (f > f1) & (f < f2)
    fb = np.concatenate(([f1], f[inner], [f2]))
    sb = np.concatenate(([_powerlaw_at(f, s, f1)], s[inner], [_powerlaw_at(f, s, f2)]))
    return math.sqrt(_powerlaw_area(fb, sb))


def dynamic_range_db(signal_rms, noise_rms):
    """Dynamic range: 20 log10(signal rms / noise rms)."""
    if not (signal_rms > 0 and noise_rms > 0
            and math.isfinite(signal_rms) and math.isfinite(noise_rms)):
        raise MeasureError(f"bad rms values: signal {signal_rms}, noise {noise_rms}")
    return 20.0 * math.log10(signal_rms / noise_rms)


def settle_time(t, y, tol=0.02, final=None, hold=0.1):
    """First time after which y stays within tol * |final| of final (final: the
    mean of the last 2% of the record unless given), interpolated where y last
    enters the band. Raises when y never settles inside the record: when it is
    outside the band at the end, or entered it only in the last `hold`
    fraction of the record (a signal still moving is not settled)."""
    t, y = _record(t, y)
    if final is None:
        final = _final_value(t, y)
    band = tol * abs(final)
    if not band > 0:
        raise MeasureError("settling band is zero (final value 0 or tol 0)")
    e = y - final
    outside = np.nonzero(np.abs(e) > band)[0]
    if len(outside) == 0:
        return float(t[0])
    k = outside[-1]
    if k == len(t) - 1:
        raise MeasureError("never settles inside the record")
    edge = math.copysign(band, e[k])
    ts = t[k] + (edge - e[k]) / (e[k + 1] - e[k]) * (t[k + 1] - t[k])
    if t[-1] - ts < hold * (t[-1] - t[0]):
        raise MeasureError("settles only at the very end of the record (still moving)")
    return float(ts)


def overshoot_pct(t, y, t_step, direction):
    """Overshoot of a step response past its final value, in percent of the
    step: max(0, max_{t >= t_step} s (y - final)) / |final - before| * 100,
    s = +1 for a rising step and -1 for a falling one; before = y at t_step,
    final = mean of the last 2% of the record."""
    sign = {"rise": 1.0, "rising": 1.0, "up": 1.0,
            "fall": -1.0, "falling": -1.0, "down": -1.0}.get(str(direction).lower())
    if sign is None:
        raise MeasureError(f"direction must be rise or fall, not {direction!r}")
    t, y = _record(t, y)
    span = t[-1] - t[0]
    if not (t[0] <= t_step < t[-1] - 0.02 * span):
        raise MeasureError("step time outside the record (or in its last 2%)")
    before = float(np.interp(t_step, t, y))
    final = _final_value(t, y)
    step = final - before
    if not sign * step > 0:
        raise MeasureError(f"the record does not step {'up' if sign > 0 else 'down'}")
    after = t >= t_step
    peak = np.max(sign * (y[after] - final))
    return float(100.0 * max(peak, 0.0) / abs(step))


def worst(values, key=abs):
    """The worst of several figures (the largest key) and its index: (value, i).
    The first of equals wins. An empty list or a NaN raises."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick the worst from")
    best_i, best_k = None, None
    for i, v in enumerate(values):
        try:
            k = float(key(v))
            bad = math.isnan(k) or math.isnan(float(v))
        except (TypeError, ValueError):
            raise MeasureError(f"value {i} ({v!r}) is not a number") from None
        if bad:
            raise MeasureError(f"value {i} is NaN")
        if best_k is None or k > best_k:
            best_i, best_k = i, k
    return values[best_i], best_i


def half_peaks(t, y, f0, periods, t1=None):
    """Each half's peak over the `periods` whole periods of f0 that end at t1
    (default the record's end): (max y, -min y). A half that never leaves
    the other side of zero comes out negative."""
    t, y = _record(t, y)
    start, end, _ = _whole_periods(t, f0, periods, t1)
    ts, ys = _segment(t, y, start, end)
    return float(np.max(ys)), float(-np.min(ys))


def step_change(t, y, t_step, window, t1=None):
    """Settled change of a step: the mean of y over the `window` that ends at
    t1 (default the record's end) less its mean over the `window` that ends
    at t_step."""
    t, y = _record(t, y)
    end = t[-1] if t1 is None else float(t1)
    if not window > 0:
        raise MeasureError(f"bad window {window}")
    if not (t[0] <= t_step - window and t_step < end - window and end <= t[-1]):
        raise MeasureError(f"step at {t_step:g} s with {window:g} s windows does not fit "
                           f"the record [{t[0]:g}, {t[-1]:g}] ending at {end:g}")
    before = _mean(*_segment(t, y, t_step - window, t_step))
    after = _mean(*_segment(t, y, end - window, end))
    return after - before


def peak_abs(t, y, t0=None, t1=None):
    """Largest |y| over [t0, t1] (default the whole record)."""
    t, y = _record(t, y)
    _, ys = _segment(t, y, t0, t1)
    return float(np.max(np.abs(ys)))


def overload_figures(out_peaks, in_peaks):
    """The overload rows' figures from each part's half peaks [(p+, p-), ...]
    of the output and of the input, the first part the reference:
    (largest out/in, smallest later/reference, largest |p+ - p-| / mean in %).
    Every peak must be above zero (an output that stays on one side of zero
    has no half to compare)."""
    out_peaks = [tuple(p) for p in out_peaks]
    in_peaks = [tuple(p) for p in in_peaks]
    if len(out_peaks) < 2 or len(out_peaks) != len(in_peaks):
        raise MeasureError("overload needs a reference part and at least one more, "
                           "with input and output peaks for each")
    for k, (po, pi) in enumerate(zip(out_peaks, in_peaks)):
        if not (min(po) > 0 and min(pi) > 0 and all(map(math.isfinite, po + pi))):
            raise MeasureError(f"part {k}: a half peak is not above zero "
                               f"(out {po[0]:.3g}/{po[1]:.3g}, in {pi[0]:.3g}/{pi[1]:.3g})")
    gains = [o / i for po, pi in zip(out_peaks, in_peaks) for o, i in zip(po, pi)]
    ref = out_peaks[0]
    clips = [p / r for po in out_peaks[1:] for p, r in zip(po, ref)]
    balance = [100.0 * abs(p - m) / ((p + m) / 2) for p, m in out_peaks[1:]]
    return (worst(gains, key=lambda v: v)[0], worst(clips, key=lambda v: -v)[0],
            worst(balance, key=lambda v: v)[0])


# ---------------------------------------------------------------------------
# noise contributors
# ---------------------------------------------------------------------------

_OUTPUT_NOISE = re.compile(r"^(?:v\()?onoise_total(?:_(.+?))?\)?(?:#\d+)?$", re.I)


def device_noise(names, values):
    """Integrated output noise of each device from the entries of an
    integrated .noise plot (names as ngspice writes them: onoise_total, and
    onoise_total_DEVICE with onoise_total_DEVICE_SOURCE for each of its
    sources). Returns (onoise_total, {device: power}, number of sources).

    A device is an entry whose name, followed by '_', begins other entries;
    those are its sources, and each source goes to the longest such device.
    The device entries themselves are skipped: an OSDI device's is wrong in
    ngspice. Input-referred entries (inoise_...) are ignored."""
    total = None
    entries = []
    for name, value in zip(names, values):
        m = _OUTPUT_NOISE.match(name.strip())
        if not m:
            continue
        value = float(np.real(value))
        if not (math.isfinite(value) and value >= 0):
            raise MeasureError(f"{name} is {value}, not a noise figure")
        if m.group(1) is None:
            if total is not None:
                raise MeasureError("the plot holds onoise_total twice")
            total = value
        else:
            entries.append((m.group(1), value))
    if total is None or not total > 0:
        raise MeasureError("no onoise_total above zero: not an integrated .noise plot "
                           "written whole")

    # find the devices: entries that prefix others
    keys = {key for key, _ in entries}
    devices = set()
    for key in keys:
        parts = key.split("_")
        for j in range(1, len(parts)):
            head = "_".join(parts[:j])
            if head in keys:
                devices.add(head)
    if not devices:
        raise MeasureError("no per-source noise entries (run .noise with a "
                           "points-per-summary argument)")

    # add each source's power to its device
    power = {}
    sources = 0
    for key, value in entries:
        if key in devices:
            continue
        parts = key.split("_")
        owner = next(("_".join(parts[:j]) for j in range(len(parts) - 1, 0, -1)
                      if "_".join(parts[:j]) in devices), None)
        if owner is None:
            raise MeasureError(f"noise source {key} belongs to no device")
        power[owner] = power.get(owner, 0.0) + value ** 2
        sources += 1
    return total, power, sources


def ranked(power, count):
    """The `count` largest devices, largest first, as [(device, power)];
    equal powers in name order."""
    if count < 1:
        raise MeasureError("count must be at least 1")
    return sorted(power.items(), key=lambda item: (-item[1], item[0]))[:count]


def _instance(device):
    """ngspice's flat device name without its type letter: n.xdut.xm1.n1 -> xdut.xm1.n1."""
    return re.sub(r"^[a-z]\.(?=x)", "", device, flags=re.I)


# ---------------------------------------------------------------------------
# command line
# ---------------------------------------------------------------------------

FIGURES = {
    "thd": ("thd_pct", "thd240_pct", "thd4k_pct"),
    "func": ("err_db",),
    "settle": ("settle_ms", "en_settle_ms", "ovl_settle_ms", "pre_settle_ms",
               "ramp_settle_ms", "bo_settle_ms"),
    "overshoot": ("overshoot_pct",),
    "noise": ("dr_db",),
    "overload": ("gain_max", "clip_min", "balance_pct", "step_err_na"),
    "step": ("start_step_na", "restart_step_na"),
    "click": ("start_click_na", "restart_click_na"),
    "contributors": (),
}


def _tran(args, index=None):
    plots = read_raw(args.rawfile)
    return find_plot(plots, "Transient", args.plot if index is None else index)


def _cmd_thd(args):
    pl = _tran(args)
    return {args.name: thd_pct(pl.scale, pl[args.vec], args.f0, args.periods,
                               args.nharm, args.t1)}


def _cmd_func(args):
    tones = _floats(args.tones, "--tones")
    if args.plot is None:
        idx = [None] * len(tones)
    else:
        idx = [int(x) for x in args.plot.split(",")]
        if len(idx) == 1:
            idx = idx * len(tones)
        if len(idx) != len(tones):
            raise MeasureError("--plot takes one index, or one a tone")
    if (args.inp is None) == (args.in_amp is None):
        raise MeasureError("give exactly one of --in and --in-amp")
    plots = read_raw(args.rawfile)
    gains = []
    for f, i in zip(tones, idx):
        periods = args.window * f
        if abs(periods - round(periods)) > 1e-6 * max(1.0, periods):
            raise MeasureError(f"the window is not a whole number of periods of {f:g} Hz")
        pl = find_plot(plots, "Transient", i)
        a_out, p_out = tone_amplitude(pl.scale, pl[args.out], f, round(periods), args.t1)
        if args.inp is not None:
            a_in, p_in = tone_amplitude(pl.scale, pl[args.inp], f, round(periods), args.t1)
            phase = math.degrees(p_out - p_in)
            ideal = -math.degrees(math.atan(f / args.fc))
            off = (phase - ideal + 180.0) % 360.0 - 180.0
            if abs(off) > args.phase_tol:
                raise MeasureError(f"phase at {f:g} Hz is {phase:.1f} degrees, ideal "
                                   f"{ideal:.1f}: wrong sign or not a low-pass")
        else:
            a_in = args.in_amp
        if not a_in > 0:
            raise MeasureError(f"no input tone at {f:g} Hz")
        gains.append(a_out / a_in)
    return {"err_db": gain_error_db(tones, gains, args.fc)}


def _cmd_settle(args):
    pl = _tran(args)
    t, y = _record(pl.scale, pl[args.vec])
    t0 = t[0] if args.t0 is None else args.t0
    t1 = t[-1] if args.t1 is None else args.t1
    if t0 < t[0]:
        raise MeasureError("--t0 lies before the record")
    if t1 > t[-1]:
        raise MeasureError("--t1 lies past the record")
    if t0 > t[0] or t1 < t[-1]:
        t, y = _segment(t, y, t0, t1)
    ts = settle_time(t, y, args.tol, args.final, args.hold)
    return {args.name: (ts - t0) * 1e3}


def _cmd_overshoot(args):
    edges = []
    for item in args.step:
        when, _, direction = item.partition(":")
        edges.append((_floats(when, "--step")[0], direction))
    edges.sort()
    pl = _tran(args)
    t, y = _record(pl.scale, pl[args.vec])
    found = []
    for j, (when, direction) in enumerate(edges):
        end = edges[j + 1][0] if j + 1 < len(edges) else t[-1]
        ts, ys = _segment(t, y, t[0] if j == 0 else edges[j - 1][0], end)
        found.append(overshoot_pct(ts, ys, when, direction))
    return {"overshoot_pct": worst(found)[0]}


def _cmd_noise(args):
    plots = read_raw(args.rawfile)
    tr = find_plot(plots, "Transient", args.plot)
    t, y = _record(tr.scale, tr[args.sig])
    start, end, _ = _whole_periods(t, args.f0, args.periods, args.t1)
    sig = rms(t, y, start, end, remove_mean=True)
    nplots = plots if args.noise_raw is None else read_raw(args.noise_raw)
    nz = find_plot(nplots, "Noise Spectral", args.noise_plot)
    noise = integrated_noise(nz.scale, nz[args.onoise], args.f1, args.f2)
    return {"dr_db": dynamic_range_db(sig, noise)}


def _cmd_overload(args):
    ends = _floats(args.ends, "--ends")
    pl = _tran(args)
    t = pl.scale
    out_peaks = [half_peaks(t, pl[args.out], args.f0, args.periods, end) for end in ends]
    in_peaks = [half_peaks(t, pl[args.inp], args.f0, args.periods, end) for end in ends]
    gain, clip, balance = overload_figures(out_peaks, in_peaks)
    change = step_change(t, pl[args.out], args.step, args.window)
    return {"gain_max": gain, "clip_min": clip, "balance_pct": balance,
            "step_err_na": abs(change - args.size) * 1e9}


def _per_file(args, text, what):
    """One time a raw file, from a comma list."""
    times = _floats(text, what)
    if len(times) != len(args.rawfiles):
        raise MeasureError(f"{what} takes one time a raw file: {len(times)} for "
                           f"{len(args.rawfiles)}")
    return times


def _cmd_step(args):
    errors = []
    for path, when in zip(args.rawfiles, _per_file(args, args.at, "--at")):
        pl = find_plot(read_raw(path), "Transient")
        change = step_change(pl.scale, pl[args.vec], when, args.window)
        errors.append(abs(change - args.size) * 1e9)
    return {args.name: worst(errors)[0]}


def _cmd_click(args):
    peaks = []
    for path, until in zip(args.rawfiles, _per_file(args, args.to, "--to")):
        pl = find_plot(read_raw(path), "Transient")
        peaks.append(peak_abs(pl.scale, pl[args.vec], None, until) * 1e9)
    return {args.name: worst(peaks)[0]}


def _cmd_contributors(args):
    plots = read_raw(args.rawfile, repeats=True)
    pl = find_plot(plots, "Integrated Noise", args.plot)
    total, power, sources = device_noise([v for v, _ in pl.variables],
                                         [pl.data[v][-1] for v, _ in pl.variables])

    # check the sources against ngspice's own total first
    rss = math.sqrt(sum(power.values()))
    check = (f"root-sum-square of {sources} sources in {len(power)} devices "
             f"{rss:.4e} A rms, onoise_total {total:.4e} A rms "
             f"({100 * (rss / total - 1):+.2f}%, limit {100 * args.tol:g}%)")
    if not abs(rss / total - 1) <= args.tol:
        raise MeasureError(f"{check}: no contributor list")
    lines = [f"noise check passed: {check}"]

    # list the largest devices
    for device, pw in ranked(power, args.top):
        lines.append(f"contributor {_instance(device)}: {math.sqrt(pw):.2e} A rms "
                     f"({100 * pw / rss ** 2:.1f}% of power)")
    return lines


def _floats(text, what):
    try:
        vals = [float(x) for x in text.split(",") if x.strip()]
    except ValueError:
        raise MeasureError(f"{what}: not a list of numbers") from None
    if not vals:
        raise MeasureError(f"{what}: empty")
    return vals


def _parser():
    p = argparse.ArgumentParser(
        prog="python3 -m perlog.measure",
        description="PERLOG figures from an ngspice raw file.",
        formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog=USAGE)
    sub = p.add_subparsers(dest="kind", required=True)

    def common(sp):
        sp.add_argument("rawfile")
        return sp

    s = common(sub.add_parser("thd"))
    s.add_argument("--vec", required=True)
    s.add_argument("--f0", type=float, required=True)
    s.add_argument("--periods", type=int, required=True)
    s.add_argument("--t1", type=float)
    s.add_argument("--nharm", type=int, default=9)
    s.add_argument("--name", choices=FIGURES["thd"], default="thd_pct")
    s.add_argument("--plot", type=int)

    s = common(sub.add_parser("func"))
    s.add_argument("--out", required=True)
    s.add_argument("--in", dest="inp")
    s.add_argument("--in-amp", type=float)
    s.add_argument("--tones", required=True)
    s.add_argument("--fc", type=float, required=True)
    s.add_argument("--window", type=float, required=True)
    s.add_argument("--t1", type=float)
    s.add_argument("--plot")
    s.add_argument("--phase-tol", type=float, default=45.0)

    s = common(sub.add_parser("settle"))
    s.add_argument("--vec", required=True)
    s.add_argument("--t0", type=float)
    s.add_argument("--t1", type=float)
    s.add_argument("--tol", type=float, default=0.02)
    s.add_argument("--final", type=float)
    s.add_argument("--hold", type=float, default=0.1)
    s.add_argument("--name", choices=FIGURES["settle"], default="settle_ms")
    s.add_argument("--plot", type=int)

    s = common(sub.add_parser("overshoot"))
    s.add_argument("--vec", required=True)
    s.add_argument("--step", action="append", required=True, metavar="T:rise|fall")
    s.add_argument("--plot", type=int)

    s = common(sub.add_parser("noise"))
    s.add_argument("--sig", required=True)
    s.add_argument("--f0", type=float, required=True)
    s.add_argument("--periods", type=int, required=True)
    s.add_argument("--t1", type=float)
    s.add_argument("--onoise", default="onoise_spectrum")
    s.add_argument("--f1", type=float, default=100.0)
    s.add_argument("--f2", type=float, default=8000.0)
    s.add_argument("--plot", type=int)
    s.add_argument("--noise-raw")
    s.add_argument("--noise-plot", type=int)

    s = common(sub.add_parser("overload"))
    s.add_argument("--out", required=True)
    s.add_argument("--in", dest="inp", required=True)
    s.add_argument("--f0", type=float, required=True)
    s.add_argument("--ends", required=True)
    s.add_argument("--periods", type=int, required=True)
    s.add_argument("--step", type=float, required=True)
    s.add_argument("--size", type=float, required=True)
    s.add_argument("--window", type=float, default=0.3e-3)
    s.add_argument("--plot", type=int)

    s = sub.add_parser("step")
    s.add_argument("rawfiles", nargs="+")
    s.add_argument("--vec", required=True)
    s.add_argument("--at", required=True)
    s.add_argument("--size", type=float, required=True)
    s.add_argument("--window", type=float, default=0.3e-3)
    s.add_argument("--name", choices=FIGURES["step"], default="start_step_na")

    s = sub.add_parser("click")
    s.add_argument("rawfiles", nargs="+")
    s.add_argument("--vec", required=True)
    s.add_argument("--to", required=True)
    s.add_argument("--name", choices=FIGURES["click"], default="start_click_na")

    s = common(sub.add_parser("contributors"))
    s.add_argument("--top", type=int, default=10)
    s.add_argument("--tol", type=float, default=0.01)
    s.add_argument("--plot", type=int)
    return p


_COMMANDS = {"thd": _cmd_thd, "func": _cmd_func, "settle": _cmd_settle,
             "overshoot": _cmd_overshoot, "noise": _cmd_noise,
             "overload": _cmd_overload, "step": _cmd_step, "click": _cmd_click,
             "contributors": _cmd_contributors}


def main(argv=None):
    """Run one KIND; print its figures (contributors: its lines), or one error
    line (no '=') and return 1."""
    args = _parser().parse_args(argv)
    try:
        result = _COMMANDS[args.kind](args)
        if args.kind == "contributors":
            # a device name holding '=' would make its line a figure
            if any("=" in line for line in result):
                raise MeasureError("a contributor line would read as a figure")
            lines = result
        else:
            for name, value in result.items():
                if name not in FIGURES[args.kind] or not math.isfinite(value):
                    raise MeasureError(f"{name} is not a finite figure")
            lines = [f"{name} = {value:.6g}" for name, value in result.items()]
    except Exception as exc:                    # noqa: BLE001 - any failure is a failure
        # '=' is kept out so that no error line can be read as a figure
        msg = str(exc).replace("=", " is ").replace("\n", " ")
        kind = "" if isinstance(exc, MeasureError) else f"{type(exc).__name__}: "
        print(f"perlog.measure {args.kind}: failed: {kind}{msg}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
