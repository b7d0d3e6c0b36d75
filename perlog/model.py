"""PERLOG behavioural model"""

import argparse
import copy
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

from perlog import measure

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15


class ModelError(Exception):
    """A parameter, a block result or a fit is missing or unusable."""


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + KELVIN) / CHARGE


# ---------------------------------------------------------------------------
# parameters
# ---------------------------------------------------------------------------


# copies of I+ and I- taken by the stage: fed back into IIN, Id for the
# divider, and the outputs. Each has a gain and a slope against ln(I/Ir),
# the second being its Early effect as the copy's VDS or VCE follows the signal.
COPIES = ("fb_p", "fb_m", "id_p", "id_m", "out_p", "out_m")

KEYS = (
    "topology", "temp_c", "vt", "c", "i_q", "i_r", "i_n", "i_bias",
    "vt_sinh", "i_rp", "i_rm", "beta_sinh", "copies",
    "c_mirror_p", "c_mirror_m", "n_mirror", "r_mirror",
    "vt_in", "c_input", "r_source",
    "beta_div", "q_id", "q_i2", "c_out1", "n_out1", "r_out1",
    "noise",
)


def ideal_params(fc=1600.0, temp_c=27.0):
    """The ideal sinh integrator: C = 50 pF, Iq = Ir = 30 nA, In for fc."""
    vt = thermal_voltage(temp_c)
    c = 50e-12
    i_n = 2.0 * math.pi * fc * vt * c
    return {
        "topology": "class_ab",
        "temp_c": float(temp_c),
        "vt": vt,
        "c": c,
        "i_q": 30e-9,
        "i_r": 30e-9,
        "i_n": i_n,
        "i_bias": 0.0,
        # sinh/cosh stage
        "vt_sinh": vt,
        "i_rp": 30e-9,
        "i_rm": 30e-9,
        "beta_sinh": math.inf,
        "copies": {name: [1.0, 0.0] for name in COPIES},
        "c_mirror_p": 0.0,
        "c_mirror_m": 0.0,
        "n_mirror": 1.0,
        "r_mirror": 0.0,
        # splitter and the input node
        "vt_in": vt,
        "c_input": 0.0,
        "r_source": math.inf,
        # divider
        "beta_div": math.inf,
        "q_id": 0.0,
        "q_i2": 0.0,
        "c_out1": 0.0,
        "n_out1": 1.0,
        "r_out1": 0.0,
        "noise": ideal_noise(30e-9, 30e-9, i_n),
    }


def ideal_noise(i_q, i_r, i_n):
    """Shot noise of the devices that the structure cannot do without.

    Each entry names a device group, where its noise enters ("input" node,
    "cap" node, "vin" on the buffered voltage, "output" only), its white
    density (A^2/Hz, V^2/Hz for "vin") and its flicker density at 1 Hz.
    """
    i_out = i_n * i_q / (2.0 * i_r)
    return [
        {"name": "splitter I1 and I2", "node": "input", "white": 2 * 2 * CHARGE * i_q, "flicker": 0.0},
        {"name": "feedback copies", "node": "input", "white": 2 * 2 * CHARGE * i_r, "flicker": 0.0},
        {"name": "divider outputs", "node": "cap", "white": 2 * 2 * CHARGE * i_out, "flicker": 0.0},
        {"name": "output copies", "node": "output", "white": 2 * 2 * CHARGE * i_r, "flicker": 0.0},
    ]


def class_a_params(params):
    """A class-A log-domain section with the same C, fc and quiescent output
    current (I+ + I- at rest, 2 Ir), its devices ideal."""
    result = ideal_params(1600.0, params["temp_c"])
    result["topology"] = "class_a"
    result["c"] = params["c"]
    result["vt_sinh"] = params["vt_sinh"]
    result["i_n"] = params["i_n"] * result["vt_sinh"] / params["vt_sinh"]
    bias = params["i_rp"] + params["i_rm"]
    result["i_bias"] = bias
    result["noise"] = [
        {"name": "input device", "node": "input", "white": 2 * CHARGE * bias, "flicker": 0.0},
        {"name": "divider output", "node": "cap", "white": 2 * CHARGE * params["i_n"], "flicker": 0.0},
        {"name": "output device", "node": "output", "white": 2 * CHARGE * bias, "flicker": 0.0},
    ]
    return result


def _encode(value):
    if isinstance(value, float) and math.isinf(value):
        return "inf"
    return value


def _decode(value):
    if value == "inf":
        return math.inf
    return value


def save_params(params, path):
    with open(path, "w") as handle:
        json.dump({key: _encode(value) for key, value in params.items()}, handle, indent=1)
        handle.write("\n")


def load_params(path):
    """A parameter set from model_params.json; every key must be present."""
    with open(path) as handle:
        raw = json.load(handle)
    missing = [key for key in KEYS if key not in raw]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")
    params = {key: _decode(value) for key, value in raw.items()}
    if set(params["copies"]) != set(COPIES):
        raise ModelError(f"{path}: copies must name {', '.join(COPIES)}")
    return params


# ---------------------------------------------------------------------------
# the section
# ---------------------------------------------------------------------------

NOISE_NODES = ("input", "cap", "vin", "output")

# small-signal inputs: the signal, the noise nodes, and currents into the
# lagging nodes that the block benches drive
INPUTS = ("isig",) + NOISE_NODES + ("mirror_p", "mirror_m", "out1", "i2")


class Section:
    """The integrator in unity feedback as state equations.

    States, each present only when its node holds charge: v on C, w on the
    input node, Q14's current i14 behind the Id node, Q13b's current i13
    behind I2, the I+ and I- mirrors' currents, and the Iout1 mirror's
    current m1. Noise enters as the currents and the voltage named in
    NOISE_NODES.
    """

    def __init__(self, params):
        self.p = params
        p = params
        self.class_a = p["topology"] == "class_a"
        names = ["v"]
        # Add a state for each node lag the fit found
        if not self.class_a:
            for name, key in (("w", "c_input"), ("i14", "q_id"), ("i13", "q_i2"),
                              ("mp", "c_mirror_p"), ("mm", "c_mirror_m"), ("m1", "c_out1")):
                if p[key] > 0:
                    names.append(name)
        self.names = names
        self.index = {name: k for k, name in enumerate(names)}

    # sinh/cosh stage
    def loops(self, v):
        p = self.p
        e = math.exp(v / p["vt_sinh"])
        b = 0.5 / (p["beta_sinh"] + 1.0)
        plus = p["i_rp"] * e * (1.0 + b) / (1.0 + b * e)
        minus = p["i_rm"] / e * (1.0 + b) / (1.0 + b / e)
        return plus, minus

    def copy(self, name, current):
        gain, slope = self.p["copies"][name]
        return current * (gain + slope * math.log(max(current, 1e-15) / self.p["i_r"]))

    def mirror_tau(self, capacitance, n, r, current):
        current = max(current, 1e-12)
        return capacitance * (n * self.p["vt"] + r * current) / current

    # splitter: I1 - I2 = 2 Iq sinh(w / vt_in)
    def split(self, w):
        p = self.p
        e = math.exp(w / p["vt_in"])
        return p["i_q"] * e, p["i_q"] / e

    def input_voltage(self, net):
        """w that balances the input node with no charge on it."""
        p = self.p
        if math.isinf(p["r_source"]):
            return p["vt_in"] * math.asinh(net / (2.0 * p["i_q"]))

        def balance(w):
            i1, i2 = self.split(w)
            return net - w / p["r_source"] - (i1 - i2)

        span = p["vt_in"] * (abs(math.asinh(net / (2.0 * p["i_q"]))) + 1.0)
        return brentq(balance, -span, span, xtol=1e-12)

    def evaluate(self, y, isig, extra=None):
        """Rates of the states and the output current; extra adds the named
        INPUTS (A, or V for "vin")."""
        p = self.p
        extra = extra or {}
        n_input = extra.get("input", 0.0)
        n_cap = extra.get("cap", 0.0)
        n_vin = extra.get("vin", 0.0)
        n_output = extra.get("output", 0.0)
        get = lambda name, default: y[self.index[name]] if name in self.index else default
        v = y[0]
        rates = np.zeros(len(self.names))

        if self.class_a:
            # log-domain class A: the input device cannot carry a negative current
            bias = p["i_bias"]
            i_out = bias * math.exp((v + n_vin) / p["vt_sinh"])
            i_in = max(bias + isig + n_input, 1e-3 * bias)
            rates[0] = (p["i_n"] * (i_in - i_out) / i_out + n_cap) / p["c"]
            return rates, i_out - bias + n_output

        # sinh/cosh stage and its mirrors
        plus, minus = self.loops(v + n_vin)
        plus_in = plus + extra.get("mirror_p", 0.0)
        minus_in = minus + extra.get("mirror_m", 0.0)
        mp = get("mp", plus_in)
        mm = get("mm", minus_in)
        if "mp" in self.index:
            rates[self.index["mp"]] = (plus_in - mp) / self.mirror_tau(p["c_mirror_p"], p["n_mirror"], p["r_mirror"], mp)
        if "mm" in self.index:
            rates[self.index["mm"]] = (minus_in - mm) / self.mirror_tau(p["c_mirror_m"], p["n_mirror"], p["r_mirror"], mm)
        i_fb = self.copy("fb_p", plus) - self.copy("fb_m", mm)
        i_out = self.copy("out_p", mp) - self.copy("out_m", minus)
        i_d = self.copy("id_p", mp) + self.copy("id_m", mm)

        # input node and splitter
        net = isig + n_input - i_fb
        if "w" in self.index:
            w = y[self.index["w"]]
            i1, i2 = self.split(w)
            rates[self.index["w"]] = (net - w / p["r_source"] - (i1 - i2)) / p["c_input"]
        else:
            i1, i2 = self.split(self.input_voltage(net))

        # divider: Q12 loses Q14's base current, Q13b those of its pair
        i14 = get("i14", i_d)
        if "i14" in self.index:
            rates[self.index["i14"]] = i14 * (i_d - i14) / p["q_id"]
        i2_in = i2 + extra.get("i2", 0.0)
        i13 = get("i13", i2_in)
        if "i13" in self.index:
            rates[self.index["i13"]] = i13 * (i2_in - i13) / p["q_i2"]
        inv_beta = 1.0 / p["beta_div"]
        i_n = (p["i_n"] - i14 * inv_beta) / (1.0 + inv_beta)
        out1 = i_n * i1 / i14 + extra.get("out1", 0.0)
        out2 = i_n * i13 / ((1.0 + inv_beta) * i14 + i_n * inv_beta)

        # Iout1 mirror onto C
        m1 = get("m1", out1)
        if "m1" in self.index:
            rates[self.index["m1"]] = (out1 - m1) / self.mirror_tau(p["c_out1"], p["n_out1"], p["r_out1"], m1)
        rates[0] = (m1 - out2 + n_cap) / p["c"]
        return rates, i_out + n_output

    def rest(self):
        """The state at zero input: every rate zero."""
        from scipy.optimize import fsolve

        guess = np.zeros(len(self.names))
        for name in self.names[1:]:
            guess[self.index[name]] = self._rest_guess(name)
        scale = self.scale()
        solution, info, flag, message = fsolve(
            lambda x: self.evaluate(x * scale, 0.0)[0] / scale * 1e-6, guess / scale,
            full_output=True, xtol=1e-13)
        y = solution * scale
        if flag != 1 or np.max(np.abs(self.evaluate(y, 0.0)[0] / scale * 1e-6)) > 1e-6:
            raise ModelError(f"no rest state found: {message}")
        return y

    def _rest_guess(self, name):
        p = self.p
        if name == "w":
            return 0.0
        if name == "i14":
            return p["i_rp"] + p["i_rm"]
        if name == "i13":
            return p["i_q"]
        if name == "mp":
            return p["i_rp"]
        if name == "mm":
            return p["i_rm"]
        return p["i_n"] * p["i_q"] / (p["i_rp"] + p["i_rm"])

    def scale(self):
        """Each state's size: VT for voltages, 1 nA for currents."""
        return np.array([self.p["vt"] if name in ("v", "w") else 1e-9 for name in self.names])

    def linear(self, y0, held=False):
        """State-space matrices at y0 for INPUTS: dx/dt = A x + B u, and the
        outputs (iout, current into C) = C x + D u, x in units of scale().
        With held, v stays at y0 as the block benches hold C's node."""
        scale = self.scale()
        keep = list(range(1, len(self.names))) if held else list(range(len(self.names)))

        def run(x, u):
            y = y0.copy()
            y[keep] += x * scale[keep]
            rates, out = self.evaluate(y, u.get("isig", 0.0), u)
            return np.concatenate((rates[keep] / scale[keep], [out, rates[0] * self.p["c"]]))

        count = len(keep)
        jac = np.zeros((count + 2, count))
        for k in range(count):
            step = np.zeros(count)
            step[k] = 1e-4
            jac[:, k] = (run(step, {}) - run(-step, {})) / 2e-4
        inputs = np.zeros((count + 2, len(INPUTS)))
        for k, name in enumerate(INPUTS):
            size = 1e-4 * (self.p["vt"] if name == "vin" else 1e-9)
            inputs[:, k] = (run(np.zeros(count), {name: size}) - run(np.zeros(count), {name: -size})) / (2 * size)
        return jac[:count], inputs[:count], jac[count:], inputs[count:]


def _response(a, b, c, d, f, output=0):
    """Transfer from each of INPUTS to an output (0: iout, 1: current into
    C) at frequencies f: shape (len(f), len(INPUTS))."""
    f = np.atleast_1d(np.asarray(f, dtype=float))
    eye = np.eye(len(a))
    result = np.zeros((len(f), b.shape[1]), dtype=complex)
    for k, freq in enumerate(f):
        x = np.linalg.solve(2j * math.pi * freq * eye - a, b) if len(a) else np.zeros_like(b)
        result[k] = c[output] @ x + d[output]
    return result


def corner_hz(params):
    """The -3 dB corner of the small-signal response to isig."""
    section = Section(params)
    a, b, c, d = section.linear(section.rest())
    ref = abs(_response(a, b, c, d, [0.1])[0, 0])
    gain = lambda f: abs(_response(a, b, c, d, [f])[0, 0]) / ref - 1.0 / math.sqrt(2.0)
    return 10.0 ** brentq(lambda lf: gain(10.0 ** lf), 0.0, 6.0, xtol=1e-10)


def tuned(params, fc):
    """A copy of params with In set so that the small-signal corner is fc, as
    the benches set ITUNE."""
    result = copy.deepcopy(params)
    ideal = 2.0 * math.pi * fc * params["vt_sinh"] * params["c"]

    def error(scale):
        result["i_n"] = ideal * scale
        return math.log(corner_hz(result) / fc)

    result["i_n"] = ideal * brentq(error, 0.3, 3.0, xtol=1e-9)
    return result


def simulate(params, t, iin):
    """The section's response from rest to the input current iin (A) sampled
    at times t (s, from 0): a dict of arrays on t, "iout" (A, less its value
    at rest), "v" (V on C from its rest) and the other states."""
    t = np.asarray(t, dtype=float)
    iin = np.asarray(iin, dtype=float)
    return _run(params, t, lambda time: np.interp(time, t, iin))


def _run(params, t, source, max_step=None):
    section = Section(params)
    y0 = section.rest()
    scale = section.scale()
    out_rest = section.evaluate(y0, 0.0)[1]

    def rates(time, x):
        return section.evaluate(x * scale, float(source(time)))[0] / scale

    solution = solve_ivp(rates, (t[0], t[-1]), y0 / scale, method="Radau", t_eval=t,
                         rtol=1e-9, atol=1e-9, max_step=max_step or np.inf)
    if not solution.success:
        raise ModelError(f"integration failed: {solution.message}")
    states = solution.y.T * scale
    iout = np.array([section.evaluate(y, float(source(time)))[1]
                     for y, time in zip(states, t)]) - out_rest
    result = {"t": t, "iout": iout}
    for k, name in enumerate(section.names):
        result[name] = states[:, k]
    return result


def thd_pct(params, amplitude, f0=1000.0, fc=1600.0, periods=6, measured=4):
    """THD of the output in percent for a sine of the given peak amplitude
    (A) at f0, started from rest as the thd bench starts it, over the last
    `measured` of `periods` whole periods."""
    section_params = tuned(params, fc)
    points = 400
    t = np.linspace(0.0, periods / f0, periods * points + 1)
    run = _run(section_params, t, lambda time: amplitude * math.sin(2 * math.pi * f0 * time),
               max_step=1.0 / (f0 * points))
    return measure.thd_pct(t, run["iout"], f0, periods=measured)


def noise_psd(params, f, fc=1600.0):
    """Output noise density (A^2/Hz) at frequencies f, and each named
    source's share, from the small-signal model at rest."""
    section_params = tuned(params, fc)
    section = Section(section_params)
    a, b, c, d = section.linear(section.rest())
    f = np.atleast_1d(np.asarray(f, dtype=float))
    gains = np.abs(_response(a, b, c, d, f)) ** 2
    parts = {}
    for source in section_params["noise"]:
        column = INPUTS.index(source["node"])
        density = source["white"] + source["flicker"] / f
        parts[source["name"]] = parts.get(source["name"], 0.0) + density * gains[:, column]
    total = sum(parts.values()) if parts else np.zeros_like(f)
    return total, parts


# ---------------------------------------------------------------------------
# block results and their fits
# ---------------------------------------------------------------------------

LAG_HZ = 1000.0


def _tau(transfer, f=LAG_HZ):
    inverse = 1.0 / transfer
    return inverse.imag / (2.0 * math.pi * f * inverse.real)


def read_vectors(path):
    """The last plot of a raw file as {name: array}, i(...) and v(...)
    stripped; every vector must be finite and of one length."""
    try:
        plots = measure.read_raw(str(path))
    except (OSError, measure.MeasureError) as error:
        raise ModelError(f"{path}: {error}") from None
    if not plots:
        raise ModelError(f"{path}: no plot")
    plot = plots[-1]
    result = {}
    for name, _ in plot.variables:
        key = name[2:-1] if name[:2] in ("i(", "v(") and name.endswith(")") else name
        values = np.real(np.asarray(plot.data[name])).ravel()
        if not np.all(np.isfinite(values)):
            raise ModelError(f"{path}: {name} holds a value that is not finite")
        result[key.lower()] = values
    if plot.npoints < 2 or any(len(values) != len(result[next(iter(result))]) for values in result.values()):
        raise ModelError(f"{path}: {plot.npoints} points, or vectors of unequal length")
    return result


def read_sweep(folder, name):
    """A sweep written in two halves from the rest, NAME_down.raw and
    NAME_up.raw, as one in rising order."""
    down = read_vectors(Path(folder) / f"{name}_down.raw")
    up = read_vectors(Path(folder) / f"{name}_up.raw")
    if set(down) != set(up):
        raise ModelError(f"{name}: the two halves hold different vectors")
    return {key: np.concatenate((down[key][:0:-1], up[key])) for key in up}


def _need(table, names, where):
    missing = [name for name in names if name not in table]
    if missing:
        raise ModelError(f"{where}: missing {', '.join(missing)}")
    return [table[name] for name in names]


def _check(value, low, high, what):
    if not (low <= value <= high):
        raise ModelError(f"{what} = {value:.4g} lies outside {low:g} to {high:g}")
    return value


def fit_split_loop(data, i_q):
    """Finite beta of the splitter loop from its law: the Iq sources lose
    the base currents of Q3 and Q4, and of Q1 and Q2, so
    I1 I2 / Iq^2 - 1 = a - (I1 + I2) / (beta Iq)."""
    i1, i2 = _need(data, ["i1", "i2"], "blk_split_loop")
    law = i1 * i2 / i_q ** 2 - 1.0
    matrix = np.column_stack([np.ones_like(i1), (i1 + i2) / i_q])
    (_, slope), *_ = np.linalg.lstsq(matrix, law, rcond=None)
    return _check(-1.0 / slope, 20.0, 1e5, "beta of the splitter loop")


def fit_div_loop(data, i_n):
    """Finite beta of the divider loop from its first law: In feeds Q14's
    base and Q12's own, so Iout1 Id / (In I1) - 1 = a - (1 + Id/In) / beta."""
    i1, i_d, out1 = _need(data, ["i1", "id", "vc15a"], "blk_div_loop")
    err = -out1 * i_d / (i_n * i1) - 1.0
    matrix = np.column_stack([np.ones_like(i1), 1.0 + i_d / i_n])
    (_, slope), *_ = np.linalg.lstsq(matrix, err, rcond=None)
    return _check(-1.0 / slope, 20.0, 1e5, "beta of the divider loop")


def fit_sinhcosh(data, figures, temp_c):
    """The stage's statics around the rest: the sinh law with the loop
    diodes' base-current loading, each copy's gain and Early slope, and the
    I+ and I- mirrors' diode law."""
    from scipy.optimize import least_squares

    names = ["v-sweep", "iplus", "iminus", "iplus_fb", "iminus_fb", "iplus_id", "iminus_id",
             "iplus_out", "iminus_out", "v_cp", "v_cm"]
    v, plus, minus, plus_fb, minus_fb, plus_id, minus_id, plus_out, minus_out, v_cp, v_cm = \
        _need(data, names, "blk_sinhcosh")
    (v_rest,) = _need(figures, ["v_rest"], "blk_sinhcosh")
    x = v - v_rest
    vt = thermal_voltage(temp_c)
    inside = (plus > 3e-9) & (minus > 3e-9) & (plus < 200e-9) & (minus < 200e-9)
    if np.count_nonzero(inside) < 100:
        raise ModelError("blk_sinhcosh: fewer than 100 points with I+ and I- from 3 to 200 nA")
    x, plus, minus = x[inside], plus[inside], minus[inside]

    # sinh law: I+ = Irp e^u (1 + b) / (1 + b e^u), I- likewise, b = 1 / (2 beta + 2)
    def residual(theta):
        vt_sinh, log_p, log_m, b = theta[0] * 1e-3, theta[1], theta[2], theta[3] * 1e-3
        u = x / vt_sinh
        model_p = log_p + u + math.log1p(b) - np.log1p(b * np.exp(u))
        model_m = log_m - u + math.log1p(b) - np.log1p(b * np.exp(-u))
        return np.concatenate((model_p - np.log(plus), model_m - np.log(minus)))

    start = [vt * 1e3, math.log(30e-9), math.log(30e-9), 1.0]
    fit = least_squares(residual, start, bounds=([10, -30, -30, 0], [60, -10, -10, 100]))
    if not fit.success or np.sqrt(np.mean(fit.fun ** 2)) > 0.01:
        raise ModelError("blk_sinhcosh: the sinh law does not fit within 1%")
    vt_sinh, i_rp, i_rm, b = fit.x[0] * 1e-3, math.exp(fit.x[1]), math.exp(fit.x[2]), fit.x[3] * 1e-3
    i_r = math.sqrt(i_rp * i_rm)

    # copies: gain and slope against ln(I/Ir) over the same range
    copies = {}
    for name, copy_current, loop in (("fb_p", plus_fb, plus), ("id_p", plus_id, plus), ("out_p", plus_out, plus),
                                     ("fb_m", minus_fb, minus), ("id_m", minus_id, minus),
                                     ("out_m", minus_out, minus)):
        ratio = copy_current[inside] / loop
        matrix = np.column_stack([np.ones_like(loop), np.log(loop / i_r)])
        (gain, slope), *_ = np.linalg.lstsq(matrix, ratio, rcond=None)
        copies[name] = [_check(float(gain), 0.2, 5.0, f"gain of copy {name}"), float(slope)]

    # mirror diodes: V = a - n VT ln I - R I, one n and R for both
    rows, target = [], []
    for k, (volts, current) in enumerate(((v_cp[inside], plus), (v_cm[inside], minus))):
        for volt, amp in zip(volts, current):
            rows.append([1.0 if k == 0 else 0.0, 1.0 if k == 1 else 0.0, -vt * math.log(amp), -amp])
            target.append(volt)
    (_, _, n_mirror, r_mirror), *_ = np.linalg.lstsq(np.array(rows), np.array(target), rcond=None)

    # cosh departure: Id against VT dIfb/dV, within the 120 nA range
    i_fb = plus_fb[inside] - minus_fb[inside]
    i_d = plus_id[inside] + minus_id[inside]
    slope = np.gradient(i_fb, x)
    near = np.abs(x / vt_sinh) <= math.asinh(2.0)
    departure = i_d[near] / (vt_sinh * slope[near]) - 1.0
    at_rest = float(np.interp(0.0, x[near], departure))

    i_d0 = float(np.interp(0.0, x, i_d))
    c_id, g_id = _need(figures, ["c_id_pf", "g_id_ns"], "blk_sinhcosh")
    return {
        "vt_sinh": vt_sinh, "i_rp": i_rp, "i_rm": i_rm, "i_r": i_r,
        "beta_sinh": (0.5 / b - 1.0) if b > 0 else math.inf,
        "copies": copies,
        "n_mirror": _check(float(n_mirror), 0.8, 3.0, "mirror slope factor"),
        "r_mirror": _check(float(r_mirror), 0.0, 1e8, "mirror degeneration"),
        "q_id": _check(c_id * 1e-12 * i_d0 / (g_id * 1e-9), 1e-16, 1e-12, "Id node charge"),
        "cosh_departure": float(np.max(np.abs(departure))),
        "cosh_departure_rest": abs(at_rest),
    }


def fit_divider(data, figures, temp_c):
    """The splitter's law at the input node and the Iout1 mirror's diode law,
    from the input sweep with C held."""
    isig, v_in, i_2, v_out1, i_out1, i_cap = _need(
        data, ["i-sweep", "v_in", "i_2", "v_out1", "i_out1", "i_cap"], "blk_divider")
    vt = thermal_voltage(temp_c)
    near = np.abs(isig) <= 100e-9
    if np.count_nonzero(near) < 100:
        raise ModelError("blk_divider: fewer than 100 points within 100 nA of zero input")
    matrix = np.column_stack([np.ones(np.count_nonzero(near)), v_in[near]])
    (_, slope), *_ = np.linalg.lstsq(matrix, np.log(i_2[near]), rcond=None)
    rows = np.column_stack([np.ones_like(i_out1), -vt * np.log(i_out1), -i_out1])
    (_, n_out1, r_out1), *_ = np.linalg.lstsq(rows, v_out1, rcond=None)
    gain = np.gradient(i_cap, isig)
    return {
        "vt_in": _check(-1.0 / slope, 0.015, 0.06, "input node slope"),
        "i_q": _check(float(np.interp(0.0, isig, i_2)), 5e-9, 100e-9, "Iq"),
        "n_out1": _check(float(n_out1), 0.8, 3.0, "Iout1 mirror slope factor"),
        "r_out1": _check(float(r_out1), 0.0, 1e8, "Iout1 mirror degeneration"),
        "c": _check(figures["c_node_pf"] * 1e-12, 10e-12, 200e-12, "C"),
        "i_out1_rest": float(np.interp(0.0, isig, i_out1)),
        "gain_rest": float(np.interp(0.0, isig, gain)),
    }


def fit_lags(params, lags, gain_rest):
    """The node charges that make the held model's transfers at 1 kHz match
    the measured lags, and In at the block benches' ITUNE from the DC gain
    of the input to C."""
    from scipy.optimize import least_squares

    keys = ("c_mirror_p", "c_mirror_m", "c_out1", "q_i2", "c_input", "i_n")
    probes = (("tau_mirror_p_us", "mirror_p", 0), ("tau_mirror_m_us", "mirror_m", 1),
              ("tau_out1_us", "out1", 1), ("tau_i2_us", "i2", 1), ("tau_in_us", "isig", 1))
    trial = copy.deepcopy(params)

    def residual(theta):
        for key, value in zip(keys, np.exp(theta)):
            trial[key] = value
        section = Section(trial)
        a, b, c, d = section.linear(section.rest(), held=True)
        result = []
        for name, source, output in probes:
            transfer = _response(a, b, c, d, [LAG_HZ], output)[0, INPUTS.index(source)]
            result.append(_tau(transfer) * 1e6 - lags[name])
        dc = _response(a, b, c, d, [1e-3], 1)[0, INPUTS.index("isig")].real
        result.append(100.0 * (dc / gain_rest - 1.0))
        return np.array(result)

    start = np.log([0.5e-12, 0.5e-12, 1e-12, 2e-14, 2e-12, params["i_n"]])
    fit = least_squares(residual, start, x_scale=1.0, xtol=1e-12, ftol=1e-12)
    if not fit.success or np.max(np.abs(fit.fun)) > 0.05:
        raise ModelError(f"node lags do not fit: residuals {np.round(fit.fun, 3).tolist()}")
    return dict(zip(keys, np.exp(fit.x)))


# ---------------------------------------------------------------------------
# the command bench: block decks, the fit, the transistors' THD
# ---------------------------------------------------------------------------

LEAVES = ("ptat", "split_loop", "div_loop", "integrator", "sinh_loop")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# the drawn loops' benches write no raw file of their own: the model adds one
BLOCK_DECKS = (
    ("blk_split_loop", "benches/blk_split_loop.sp", "write blk_split_loop.raw i1 i2"),
    ("blk_div_loop", "benches/blk_div_loop.sp", "write blk_div_loop.raw i1 id i(vc15a) i(vvc)"),
    ("blk_sinhcosh", "benches/blk_sinhcosh.sp", None),
    ("blk_divider", "benches/blk_divider.sp", None),
    ("blk_noise", "benches/blk_noise.sp", None),
)
THD_DECK = ("model_thd", "benches/model_thd.sp", None)


def _environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in names}


def write_spiceinit(folder, root, config):
    """ngspice's start-up file for the decks: the kit's OSDI models, one
    thread, the project's [spice] init lines and its root on the source path."""
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    for line in (kit / "libs.tech/ngspice/.spiceinit").read_text().splitlines():
        if line.strip().startswith("osdi"):
            path = line.split(None, 1)[1].strip().strip("'\"")
            path = path.replace("$PDK_ROOT", os.environ.get("PDK_ROOT", "/opt/pdk")).replace("$PDK", "ihp-sg13g2")
            lines.append(f"osdi {path}")
    with open(root / config, "rb") as handle:
        spice = tomllib.load(handle).get("spice", {})
    lines += [line for line in spice.get("init", []) if "num_threads" not in line]
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def compose(deck, root, header, netlist, extra=None):
    """A bench deck as signoff runs it: the corner's header and the cells'
    netlist in place of the deck's own copies of the leaves."""
    path = root / deck
    lines = path.read_text().splitlines()
    out = [lines[0], f".include {header}", f".include {netlist}"]
    leaf = re.compile(r"^\s*\.include\s+\S*cells/(" + "|".join(LEAVES) + r")\.spice\s*$", re.I)
    include = re.compile(r"^(\s*\.include\s+)(\S+)\s*$", re.I)
    for line in lines[1:]:
        if leaf.match(line):
            continue
        match = include.match(line)
        if match and not os.path.isabs(match.group(2)):
            target = (path.parent / match.group(2)).resolve()
            if not target.exists():
                target = (root / match.group(2)).resolve()
            line = f"{match.group(1)}{target}"
        out.append(line)
    if extra:
        last = max(k for k, line in enumerate(out) if line.strip().lower() == ".endc")
        out.insert(last, extra)
    return "\n".join(out) + "\n"


def run_deck(name, deck, extra, env, root):
    """Compose and start one deck in the run folder; returns the process."""
    folder = Path(env["SIGNOFF_DIR"])
    text = compose(deck, root, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], extra)
    (folder / f"{name}.sp").write_text(text)
    print(f"model: running {deck} as {name}.sp", flush=True)
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                stderr=subprocess.STDOUT)


def finish_deck(name, process, env):
    """Wait for a deck and return its printed figures; a failed run fails."""
    code = process.wait()
    log = (Path(env["SIGNOFF_DIR"]) / f"{name}.log").read_text(errors="replace")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    errors = [line for line in log.splitlines() if line.lower().startswith("error")]
    if code != 0 or errors:
        detail = errors[0] if errors else f"exit {code}"
        raise ModelError(f"{name}: {detail} (see {name}.log)")
    return figures


def deck_param(deck, name, root):
    """A .param value of a deck, e.g. the In of blk_div_loop."""
    for line in (root / deck).read_text().splitlines():
        match = re.match(r"^\s*\.param\s+" + name + r"\s*=\s*(\S+)", line, re.I)
        if match:
            return _spice_number(match.group(1))
    raise ModelError(f"{deck}: no .param {name}")


def _spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.match(r"^([-+0-9.eE]+)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ModelError(f"not a number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def fit_params(folder, figures, temp_c, root):
    """The model's parameters from the block decks' results in folder."""
    folder = Path(folder)
    params = ideal_params(1600.0, temp_c)
    params["noise"] = []

    print("model: fitting the splitter and divider loops", flush=True)
    beta_split = fit_split_loop(read_vectors(folder / "blk_split_loop.raw"),
                                deck_param("benches/blk_split_loop.sp", "iq", root))
    params["beta_div"] = fit_div_loop(read_vectors(folder / "blk_div_loop.raw"),
                                      deck_param("benches/blk_div_loop.sp", "in", root))

    print("model: fitting the sinh/cosh stage", flush=True)
    stage = fit_sinhcosh(read_sweep(folder, "blk_sinhcosh"), figures["blk_sinhcosh"], temp_c)
    departure = stage.pop("cosh_departure")
    departure_rest = stage.pop("cosh_departure_rest")
    params.update(stage)

    print("model: fitting the divider in place", flush=True)
    divider = fit_divider(read_sweep(folder, "blk_divider"), figures["blk_divider"], temp_c)
    gain_rest = divider.pop("gain_rest")
    divider.pop("i_out1_rest")
    params.update(divider)
    params["r_source"] = source_resistance(root)

    print("model: fitting the node lags", flush=True)
    lags = {}
    for key, bench in (("tau_mirror_p_us", "blk_sinhcosh"), ("tau_mirror_m_us", "blk_sinhcosh"),
                       ("tau_out1_us", "blk_divider"), ("tau_i2_us", "blk_divider"),
                       ("tau_in_us", "blk_divider")):
        (lags[key],) = _need(figures[bench], [key], bench)
    params.update(fit_lags(params, lags, gain_rest))

    extra = {"beta_split": beta_split, "cosh_departure_pct": 100.0 * departure,
             "cosh_departure_rest_pct": 100.0 * departure_rest}
    return params, extra


def source_resistance(root):
    """The host's resistance from IIN to VCM, as the harness places it."""
    for line in (root / "benches/harness.spice").read_text().splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0].lower() == "rs":
            return _spice_number(fields[3])
    raise ModelError("benches/harness.spice: no source resistor rs")


NOISE_BANDS = (("lo", 95.0, 105.0), ("hi", 9.5e3, 10.5e3))
BLOCKS = (("xdut.xsplit.", "splitter"), ("xdut.xdiv.", "divider"), ("xdut.xint.", "integrator"),
          ("xdut.xsc.", "sinh/cosh stage"), ("xdut.xbias.", "PTAT bias"))
NODE_WORDS = {"cap": "into C", "vin": "on V", "output": "at the output"}


def device_densities(path, band):
    """Each device's output noise density (V^2/Hz at 1 V/A) in a band of an
    integrated .noise plot."""
    try:
        plots = measure.read_raw(str(path), repeats=True)
        plot = plots[-1]
        names = [name for name, _ in plot.variables]
        total, power, _ = measure.device_noise(names, [plot.data[name][0] for name in names])
    except (OSError, measure.MeasureError, IndexError) as error:
        raise ModelError(f"{path}: {error}") from None
    width = band[2] - band[1]
    return total ** 2 / width, {device: value / width for device, value in power.items()}


def fit_noise(folder, params):
    """Noise sources by block and node, white and flicker, from the held
    circuit's devices at the output and into C at 100 Hz and 10 kHz. A device
    that reaches both is taken as noise on V as far as the two agree (the
    model's held transfers from V), and the rest at each output as its own."""
    section = Section(params)
    a, b, c, d = section.linear(section.rest(), held=True)
    groups = {}
    for band in NOISE_BANDS:
        f = math.sqrt(band[1] * band[2])
        gain_out = abs(_response(a, b, c, d, [f], 0)[0, INPUTS.index("vin")]) ** 2
        gain_cap = abs(_response(a, b, c, d, [f], 1)[0, INPUTS.index("vin")]) ** 2
        _, out = device_densities(Path(folder) / f"blk_noise_out_{band[0]}.raw", band)
        _, cap = device_densities(Path(folder) / f"blk_noise_cap_{band[0]}.raw", band)
        for device in set(out) | set(cap):
            s_out, s_cap = out.get(device, 0.0), cap.get(device, 0.0)
            s_vin = min(s_out / gain_out, s_cap / gain_cap)
            block = next((name for prefix, name in BLOCKS if prefix in device), "bench source and load")
            for node, density in (("vin", s_vin), ("output", s_out - gain_out * s_vin),
                                  ("cap", s_cap - gain_cap * s_vin)):
                key = (block, node)
                groups.setdefault(key, {}).setdefault(band[0], 0.0)
                groups[key][band[0]] += max(density, 0.0)
    sources = []
    f_lo, f_hi = (math.sqrt(band[1] * band[2]) for band in NOISE_BANDS)
    for (block, node), level in sorted(groups.items()):
        low, high = level.get("lo", 0.0), level.get("hi", 0.0)
        flicker = max((low - high) * f_lo * f_hi / (f_hi - f_lo), 0.0)
        white = max(high - flicker / f_hi, 0.0)
        if white + flicker / f_lo > 0:
            sources.append({"name": f"{block}, {NODE_WORDS[node]}", "node": node,
                            "white": white, "flicker": flicker})
    return sources


def figures_of(params, extra):
    """The fitted terms as printed figures."""
    ln_range = math.log(127.0 / 7.1)
    early = max(abs(slope) for _, slope in params["copies"].values()) * ln_range
    return {
        "beta_div": params["beta_div"],
        "beta_split": extra["beta_split"],
        "beta_sinh": params["beta_sinh"],
        "vt_sinh_mv": params["vt_sinh"] * 1e3,
        "ir_na": params["i_r"] * 1e9,
        "iq_na": params["i_q"] * 1e9,
        "cosh_departure_pct": extra["cosh_departure_pct"],
        "cosh_departure_rest_pct": extra["cosh_departure_rest_pct"],
        "early_pct": 100.0 * early,
        "c_out1_pf": params["c_out1"] * 1e12,
        "c_mirror_p_pf": params["c_mirror_p"] * 1e12,
        "c_mirror_m_pf": params["c_mirror_m"] * 1e12,
        "c_input_pf": params["c_input"] * 1e12,
        "c_pf": params["c"] * 1e12,
    }


def bench(args):
    env = _environment()
    root = Path.cwd()
    folder = Path(env["SIGNOFF_DIR"])
    temp_c = float(env["SIGNOFF_TEMP"])
    write_spiceinit(folder, root, args.config)

    # every deck at once, the transistors' THD first: it is the longest run.
    # Started one after another, the block decks took 150 to 210 s a corner
    # (model_fit under the planted fault); at once, 59 s (model_fit, tt).
    processes = {}
    if args.thd:
        processes[THD_DECK[0]] = run_deck(*THD_DECK, env, root)
    try:
        for name, deck, extra in BLOCK_DECKS:
            processes[name] = run_deck(name, deck, extra, env, root)
        figures = {}
        for name, _, _ in BLOCK_DECKS:
            figures[name] = finish_deck(name, processes.pop(name), env)
        params, extra = fit_params(folder, figures, temp_c, root)
        params["r_source"] = source_resistance(root)
        print("model: noise sources from blk_noise", flush=True)
        params["noise"] = fit_noise(folder, params)
        save_params(params, folder / "model_params.json")
        for name, value in figures_of(params, extra).items():
            print(f"{name} = {value:.6g}", flush=True)

        if args.thd:
            print("model: THD of the model at 120 nA peak, 1 kHz, fc 1.6 kHz", flush=True)
            model_thd = thd_pct(params, 120e-9, 1000.0, 1600.0)
            print("model: waiting for the transistors' THD", flush=True)
            finish_deck(THD_DECK[0], processes.pop(THD_DECK[0]), env)
            data = read_vectors(folder / "model_thd.raw")
            (t, nout) = _need(data, ["time", "nout"], "model_thd")
            transistors = measure.thd_pct(t, nout, 1000.0, periods=4, t1=8e-3)
            print(f"model_thd_pct = {model_thd:.6g}")
            print(f"thd_pct = {transistors:.6g}")
            print(f"thd_err_pp = {abs(model_thd - transistors):.6g}")
    finally:
        for process in processes.values():
            if process.poll() is None:
                process.kill()
                process.wait()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m perlog.model", description=__doc__)
    sub = parser.add_subparsers(dest="command", required=True)
    run = sub.add_parser("bench", help="signoff's command bench: block decks, fit, THD against the transistors")
    run.add_argument("--config", default="signoff/perlog.toml")
    run.add_argument("--no-thd", dest="thd", action="store_false",
                     help="fit and print the model's terms only")
    args = parser.parse_args(argv)
    try:
        bench(args)
    except (ModelError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
