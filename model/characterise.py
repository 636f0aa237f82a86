#!/usr/bin/env python3
"""Parameters of the channel model from block runs of the transistor cells at one corner.

Each deck includes the corner's header and the cells' netlist that signoff gives ($SIGNOFF_HEADER,
$SIGNOFF_NETLIST), runs in its own folder, and writes what the fits read. A failed run or a fit
that can't be made raises ModelError, so that the bench exits non-zero with no figure.
"""
import math
import os
import re
import subprocess
from pathlib import Path

# one thread of linear algebra: repeatable sums, and no cores taken from the other benches
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
MODULES = ("gm", "delay", "blr", "cmp", "arm")
LN2_TWO_POLES = 1.6783

# fit tolerances: worst comparator delay error, worst node waveform error as a share of its peak,
# worst relative error of the ac fits, worst clipping error as a share of the clipping current
CMP_FIT_PS = 30.0
# gain, swing (V) and time constant of each decision stage: the range that a stage of the circuit can have
CMP_BOUNDS = ((2.0, 0.02, 0.05e-9), (60.0, 1.0, 3e-9))
NODE_FIT_SHARE = 0.05
AC_FIT_SHARE = 0.10
TANH_FIT_SHARE = 0.15


class ModelError(Exception):
    pass


# running

def start_deck(folder, name, text):
    """write one deck in folder and start ngspice on it, one thread; returns the running process"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    if "SPICE_USERINIT_DIR" not in env:
        # outside signoff: the kit's compiled models, as signoff's start-up file loads them
        kit = Path(env.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        (folder / ".spiceinit").write_text("".join(f"osdi {p}\n" for p in sorted(kit.glob("*.osdi"))))
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                               text=True, env=env)
    process.deck = (folder, name, log)
    return process


def finish_deck(process):
    """wait for a deck started by start_deck; its log's text, or ModelError if the run failed"""
    folder, name, log = process.deck
    code = process.wait()
    log.close()
    text = (folder / f"{name}.log").read_text()
    if code != 0 or re.search(r"(?im)^error|no such vector|timestep too small|simulation interrupted", text):
        raise ModelError(f"ngspice failed on {name}; see {folder / name}.log")
    return text


def run_deck(folder, name, text):
    """write and run one deck in folder with one ngspice thread; the log is kept beside it"""
    return finish_deck(start_deck(folder, name, text))


def run_decks(folder, decks):
    """run several decks in turn, one ngspice thread each; their logs by name"""
    return {name: run_deck(folder, name, text) for name, text in decks.items()}


def read_columns(path, count=None):
    """wrdata with wr_singlescale and wr_vecnames: header, then rows"""
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"missing data file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise ModelError(f"unreadable data in {path}: {error}")
    if data.size == 0 or data.shape[1] != len(header) or (count and data.shape[1] != count):
        raise ModelError(f"{path}: wrong number of columns")
    if not np.all(np.isfinite(data)):
        raise ModelError(f"{path} holds values that are not finite")
    return data


def read_results(log, names):
    """'result NAME = VALUE' lines that a deck echoed"""
    found = dict(re.findall(r"(?m)^result (\w+) = (\S+)", log))
    missing = [n for n in names if n not in found]
    if missing:
        raise ModelError("the deck printed no " + ", ".join(missing))
    try:
        return {n: float(found[n]) for n in names}
    except ValueError as error:
        raise ModelError(f"garbled result: {error}")


# fits

def pole_fit(freq, gain, degrees=(3, 40)):
    """gain and time constant of a one-pole response from its phase lag"""
    freq, gain = np.asarray(freq), np.asarray(gain)
    lag = -np.degrees(np.angle(gain))
    inside = (lag >= degrees[0]) & (lag <= degrees[1])
    if inside.sum() < 2:
        raise ModelError("one-pole fit: no points with a phase lag in range")
    tau = float(np.median(np.tan(np.radians(lag[inside])) / (2 * np.pi * freq[inside])))
    return float(abs(gain[0])), tau


def tanh_fit(x, y):
    """slope g and limit L of y = L tanh(g x / L), from the slope at zero and a one-dimensional search"""
    x, y = np.asarray(x), np.asarray(y)
    order = np.argsort(x)
    x, y = x[order], y[order]
    if len(x) < 5 or x[0] >= 0 or x[-1] <= 0:
        raise ModelError("tanh fit: the sweep does not span zero")
    centre = np.abs(x) <= 0.1 * max(-x[0], x[-1])
    slope = float(np.polyfit(x[centre], y[centre], 1)[0])
    if slope == 0:
        raise ModelError("tanh fit: no slope")
    y0 = float(np.interp(0.0, x, y))
    limits = np.abs(slope) * np.max(np.abs(x)) * np.logspace(-1, 2, 200)
    errors = [np.sum((y - y0 - lim * np.sign(slope) * np.tanh(abs(slope) * x / lim)) ** 2) for lim in limits]
    return slope, float(limits[int(np.argmin(errors))])


def tanh_error(x, y, slope, limit):
    """worst distance of y from its fitted L tanh(g x / L) about its value at zero, as a share of L"""
    x, y = np.asarray(x), np.asarray(y)
    order = np.argsort(x)
    y0 = float(np.interp(0.0, x[order], y[order]))
    fitted = y0 + limit * np.sign(slope) * np.tanh(abs(slope) * x / limit)
    return float(np.max(np.abs(fitted - y)) / limit)


def crossing(time, value, level=0.0, direction=+1, after=None):
    """first interpolated crossing of level in the given direction, after a time"""
    time, value = np.asarray(time), np.asarray(value)
    start = 0 if after is None else int(np.searchsorted(time, after))
    t, v = time[start:], value[start:] - level
    if direction > 0:
        index = np.nonzero((v[:-1] <= 0) & (v[1:] > 0))[0]
    else:
        index = np.nonzero((v[:-1] >= 0) & (v[1:] < 0))[0]
    if len(index) == 0:
        raise ModelError("no crossing found")
    i = index[0]
    return float(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def lobe_crossing(time, value, level=0.0):
    """rising crossing of level after the lowest point before the highest one (the cf zero crossing)"""
    time, value = np.asarray(time), np.asarray(value)
    peak = int(np.argmax(value))
    return crossing(time[:peak + 1], value[:peak + 1], level, +1, after=time[int(np.argmin(value[:peak + 1]))])


def cascade_response(time, x, gain, swing, tau, tau_q, vtrip=0.0, hyst=0.0, vsharp=0.2e-3, stages=4):
    """q (0 to 1) of the model comparator's decision (cmp.va) for first-stage outputs x, one row a waveform;
    gain, swing and tau may also be given one value a row"""
    time = np.asarray(time)
    x = np.atleast_2d(x)
    gain, swing, tau = (v if np.ndim(v) == 0 else np.asarray(v, float) for v in (gain, swing, tau))
    y = np.zeros((stages, x.shape[0]))
    q = np.zeros(x.shape[0])
    out = np.empty_like(x)
    y0 = x[:, 0] - vtrip
    for k in range(stages):
        y[k] = swing * np.tanh(gain * (y0 if k == 0 else y[k - 1]) / swing)
    q[:] = 0.5 * (1 + np.tanh((y[-1] - hyst) / vsharp)) > 0.5
    out[:, 0] = q
    # the same arithmetic as written out in the comments, in place: the loop's cost is numpy's call overhead
    drive = np.ascontiguousarray((x - vtrip).T)
    steps = np.diff(time)
    buf = np.empty(x.shape[0])
    for n in range(1, len(time)):
        h = steps[n - 1]
        y0 = drive[n] if hyst == 0 else drive[n] - hyst * (1 - 2 * q)
        ratio = h / tau
        denom = 1 + ratio
        # backward euler keeps the stiff regeneration stable at picosecond steps:
        # y[k] = (y[k] + h / tau * swing * tanh(gain * y[k - 1] / swing)) / (1 + h / tau)
        for k in range(stages):
            np.multiply(gain, y0 if k == 0 else y[k - 1], out=buf)
            np.divide(buf, swing, out=buf)
            np.tanh(buf, out=buf)
            np.multiply(swing, buf, out=buf)
            np.multiply(ratio, buf, out=buf)
            np.add(y[k], buf, out=y[k])
            np.divide(y[k], denom, out=y[k])
        # q = (q + h / tau_q * (0.5 * (1 + tanh(y[-1] / vsharp)))) / (1 + h / tau_q)
        target = 0.5 * (1 + np.tanh(y[-1] / vsharp))
        q = (q + h / tau_q * target) / (1 + h / tau_q)
        out[:, n] = q
    return out


def cascade_fit(time, x, delays_measured, vtrip, guess, tau_q):
    """gain, swing and stage time constant of the decision stages from the delays of several first-stage
    waveforms, with the output time constant tau_q measured apart (from the output's rise time)

    time: common time grid; x: one first-stage waveform a row; delays_measured: time of q at half swing
    for each row. Returns (gain, swing, tau) and the worst delay error in ps.
    """
    x = np.atleast_2d(x)
    measured = np.asarray(delays_measured, float)
    if x.shape[0] != len(measured) or x.shape[0] < 3:
        raise ModelError("comparator fit: three or more waveforms with their delays are needed")

    rows = x.shape[0]

    def residuals(thetas):
        # several parameter sets in one pass of the waveforms: the time loop costs the same for more rows
        values = np.exp(np.asarray(thetas, float))
        per_row = [np.repeat(values[:, i], rows) for i in range(3)]
        q = cascade_response(time, np.tile(x, (len(values), 1)), *per_row, tau_q, vtrip)
        times = []
        for row in q:
            try:
                times.append(crossing(time, row, 0.5, +1))
            except ModelError:
                times.append(time[-1] + 1e-9)
        return list(((np.array(times) - np.tile(measured, len(values))) * 1e12).reshape(len(values), rows))

    def residual(theta):
        return residuals([theta])[0]

    def batch(_, points):
        # the finite-difference points of the jacobian, evaluated together (least_squares' map-like workers)
        return residuals(list(points))

    from scipy.optimize import least_squares
    # gain and swing trade off along a shallow valley, so the descent starts from a fixed set of points
    # and the best end is kept; the same data then give the same parameters
    lower, upper = np.log(CMP_BOUNDS[0]), np.log(CMP_BOUNDS[1])
    best = None
    for scale in ((1, 1, 1), (0.5, 0.5, 1), (2, 1, 0.5), (1, 2, 1)):
        start = np.clip(np.log(np.asarray(guess) * np.asarray(scale)), lower, upper)
        fit = least_squares(residual, start, bounds=(lower, upper), diff_step=0.02, max_nfev=100, workers=batch)
        if np.all(np.isfinite(fit.x)) and (best is None or fit.cost < best.cost):
            best = fit
    if best is None:
        raise ModelError("comparator fit: no finite result")
    worst = float(np.max(np.abs(best.fun)))
    if worst > CMP_FIT_PS:
        raise ModelError(f"comparator fit: delays off by up to {worst:.1f} ps (tolerance {CMP_FIT_PS:g} ps)")
    return tuple(float(v) for v in np.exp(best.x)), worst


def rise_tau(time, value, low, high, after):
    """time constant of a one-pole edge from its rise between the levels low and high (10 % and 90 %)"""
    start = crossing(time, value, low, +1, after=after)
    return (crossing(time, value, high, +1, after=start) - start) / math.log(9)


def chain_response(time, drive, tau0, ibias, stages=5):
    """differential output of the model's delay chain (mA) for a differential drive (mA), as delay.va"""
    # plain floats: ten states, for which numpy's call overhead costs more than the arithmetic
    time, drive = [float(t) for t in time], [float(d) for d in drive]
    tau0, ibias = float(tau0), float(ibias)
    sqrt = math.sqrt

    def step(h, source, side):
        # one forward euler step of every stage of one side, each from the values before the step
        return [v + h * ((src - v) * sqrt(max(1 + v / ibias, 0.05)) / tau0) for src, v in zip(source, side)]

    upper, lower = [0.0] * stages, [0.0] * stages
    out = np.empty(len(time))
    out[0] = 0.0
    for k in range(1, len(time)):
        dt = time[k] - time[k - 1]
        steps = max(1, int(math.ceil(dt / (tau0 / 40))))
        h = dt / steps
        for _ in range(steps):
            # the first stage follows the drive, each later one the stage before it
            upper, lower = (step(h, [0.5 * drive[k]] + upper[:-1], upper),
                            step(h, [-0.5 * drive[k]] + lower[:-1], lower))
        out[k] = upper[-1] - lower[-1]
    return out


def chain_fit(cases, guess_tau):
    """stage time constant and bias of the chain from the cf-current crossings of a small and a large pulse

    cases: (time, delay copy mA, undelayed copy mA, gain, crossing time) for each pulse, small first.
    tau0 puts the small pulse's crossing in place and the bias gives the shift to the large one; a chain
    that shifts less than any bias gives is taken as linear (a bias of 100 times the peak).
    """
    if len(cases) != 2:
        raise ModelError("chain fit: a small and a large pulse are needed")

    def crossing_of(case, tau0, ibias):
        time, drive, undelayed, gain, _ = case
        cf = gain * chain_response(time, drive, tau0, ibias) - undelayed
        return lobe_crossing(time, cf)

    small, large = cases
    target = large[4] - small[4]

    def tau_for(ibias):
        return brentq(lambda tau: crossing_of(small, tau, ibias) - small[4], 0.5 * guess_tau, 2 * guess_tau,
                      xtol=1e-14)

    def error(ibias):
        tau = tau_for(ibias)
        return crossing_of(large, tau, ibias) - crossing_of(small, tau, ibias) - target

    peak = max(np.max(np.abs(large[1])), 1e-6)
    grid = peak * np.array([0.2, 0.3, 0.45, 0.6, 1.0, 2.0, 4.0, 10.0, 100.0])
    values = [error(b) for b in grid]
    if values[-1] > 0:
        # the chain shifts less than a linear one: linear
        return float(tau_for(grid[-1])), float(grid[-1])
    for i in range(len(grid) - 1):
        if values[i] * values[i + 1] <= 0:
            ibias = float(brentq(error, grid[i], grid[i + 1], xtol=peak * 1e-3))
            return float(tau_for(ibias)), ibias
    raise ModelError(f"chain fit: no stage bias gives the measured shift of {target * 1e12:.1f} ps")


def pole_pulse_fit(time, source, output):
    """gain and two time constants of output = gain source / ((1 + s tau_a) (1 + s tau_b)), from a pulse"""
    from scipy import signal
    from scipy.optimize import least_squares
    time = np.asarray(time)
    grid = np.arange(0, time[-1] - time[0], 20e-12)
    u = np.interp(grid + time[0], time, source)
    y = np.interp(grid + time[0], time, output)
    if np.max(np.abs(u)) == 0 or np.max(np.abs(y)) == 0:
        raise ModelError("pole fit: no signal")

    def residual(theta):
        gain, tau_a, tau_b = theta[0], math.exp(theta[1]), math.exp(theta[2])
        system = signal.TransferFunction([gain], np.polymul([tau_a, 1], [tau_b, 1]))
        _, response, _ = signal.lsim(system, u, grid)
        return (response - y) / np.max(np.abs(y))

    start = [float(np.max(np.abs(y)) / np.max(np.abs(u))) * np.sign(np.sum(u * y)), math.log(1e-9), math.log(0.2e-9)]
    fit = least_squares(residual, start)
    if np.max(np.abs(fit.fun)) > 0.05:
        raise ModelError(f"pole fit: off by up to {np.max(np.abs(fit.fun)):.0%}")
    tau_a, tau_b = sorted((math.exp(fit.x[1]), math.exp(fit.x[2])), reverse=True)
    return float(fit.x[0]), tau_a, tau_b


def pole_zero_fit(freq, ratio):
    """dc ratio r and pole tau of r (1 + s tau / r) / (1 + s tau), from a complex ratio against frequency"""
    from scipy.optimize import least_squares
    freq, ratio = np.asarray(freq, dtype=float), np.asarray(ratio, dtype=complex)
    if len(freq) < 5 or not np.all(np.isfinite(ratio)) or np.any(ratio == 0):
        raise ModelError("pole-zero fit: no usable ratio")
    s = 2j * np.pi * freq

    def response(theta):
        r, tau = math.exp(theta[0]), math.exp(theta[1])
        return r * (1 + s * tau / r) / (1 + s * tau)

    def residual(theta):
        error = (response(theta) - ratio) / np.abs(ratio)
        return np.concatenate([error.real, error.imag])

    low = float(abs(ratio[int(np.argmin(freq))]))
    # the pole sits where the ratio has come halfway, in the log, from its dc value to one
    middle = math.sqrt(low)
    corner = float(freq[int(np.argmin(np.abs(np.abs(ratio) - middle)))])
    fit = least_squares(residual, [math.log(low), math.log(1 / (2 * np.pi * corner) * math.sqrt(low))])
    worst = float(np.max(np.abs(fit.fun)))
    if worst > AC_FIT_SHARE:
        raise ModelError(f"pole-zero fit: off by up to {worst:.0%}")
    return math.exp(fit.x[0]), math.exp(fit.x[1]), worst


def node_model(params, a1, tau1):
    """closed-loop transfer from the summing-node current (A) to its voltage: R || C, with the restorer
    integrating the first-stage output (a1, tau1) through two equal sampling poles"""
    from scipy import signal
    rload, cnode, gint, tau_s = params
    loop = np.polymul(np.polymul([tau1, 1], np.polymul([tau_s, 1], [tau_s, 1])), [1, 0])
    num = rload * loop
    den = np.polyadd(np.polymul(loop, [rload * cnode, 1]), [a1 * gint * rload])
    return signal.TransferFunction(num, den)


def node_pulse_fit(runs, a1, tau1, guess, level=0.0):
    """R, C, integrator gain and sampling pole of a summing node and its restorer from the node voltage
    that injected currents give, and a current pole for the runs marked as slow range (None where no run
    is marked); runs: (time, current A, voltage V, slow) as deviations from rest. The rising crossing of
    level (a deviation, after the lowest point before the peak) is weighted apart, as the comparator
    times it. Returns the values and the worst waveform error as a share of each run's peak."""
    from scipy import signal
    from scipy.optimize import least_squares
    if not runs:
        raise ModelError("node fit: no runs")
    for _, current, voltage, _ in runs:
        if np.max(np.abs(current)) == 0 or np.max(np.abs(voltage)) == 0:
            raise ModelError("node fit: a run without signal")
    marked = any(slow for *_, slow in runs)
    guess = list(guess) + ([50e-12] if marked else [])

    def errors(theta):
        values = np.exp(theta)
        system = node_model(values[:4], a1, tau1)
        waves, shifts = [], []
        for time, current, voltage, slow in runs:
            grid = np.arange(0, time[-1] - time[0], 50e-12)
            drive = np.interp(grid + time[0], time, current)
            if slow:
                _, drive, _ = signal.lsim(signal.TransferFunction([1], [values[4], 1]), drive, grid)
            _, response, _ = signal.lsim(system, drive, grid)
            measured = np.interp(grid + time[0], time, voltage)
            waves.append((response - measured) / np.max(np.abs(voltage)))
            try:
                shifts.append(lobe_crossing(grid, response, level) - lobe_crossing(grid, measured, level))
            except ModelError:
                shifts.append(1e-9)
        return np.concatenate(waves), np.array(shifts)

    def residual(theta):
        # 20 ps on the timed crossing weighs as much as a sample off by its whole peak
        waves, shifts = errors(theta)
        return np.concatenate([waves, shifts / 20e-12])

    fit = least_squares(residual, np.log(guess), diff_step=0.01, max_nfev=300)
    waves, shifts = errors(fit.x)
    worst = float(np.max(np.abs(waves)))
    if not np.all(np.isfinite(fit.x)):
        raise ModelError("node fit: no finite result")
    values = [float(v) for v in np.exp(fit.x)]
    return tuple(values[:4]), (values[4] if marked else None), worst


def node_fit(freq, impedance, band=(1e6, 500e6)):
    """R, C and a capacitance behind a resistance, a side, of a summing node from its differential
    impedance: Y = 1/R + sC + s Cb / (1 + s Rb Cb) over the band. The start is read off the data (low-band
    conductance and capacitance, high-band capacitance and the conductance it gains), so the fit is one
    descent from a fixed point. Returns (R, C, Cb, Rb) and the worst relative impedance error."""
    from scipy.optimize import least_squares
    freq, impedance = np.asarray(freq, float), np.asarray(impedance, complex)
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 8 or not np.all(np.isfinite(impedance[inside])) or np.any(impedance[inside] == 0):
        raise ModelError("node fit: too few points in the band")
    omega = 2 * np.pi * freq[inside]
    measured = impedance[inside]
    admittance = 1 / measured
    low_g, low_c = float(admittance.real[0]), float(admittance.imag[0] / omega[0])
    high_c = float(admittance.imag[-1] / omega[-1])
    if low_g <= 0 or low_c <= 0 or high_c <= 0:
        raise ModelError(f"node fit: not a lossy capacitive node (G {low_g:g}, C {low_c:g} to {high_c:g})")
    back_c = max(low_c - high_c, 0.02 * low_c)
    back_r = 1 / max(float(admittance.real[-1]) - low_g, 0.05 * low_g)

    def fitted(theta):
        g, c, cb, rb = np.exp(theta)
        return 1 / (g + 1j * omega * c + 1j * omega * cb / (1 + 1j * omega * rb * cb))

    def residual(theta):
        error = (fitted(theta) - measured) / np.abs(measured)
        return np.concatenate([error.real, error.imag])

    fit = least_squares(residual, np.log([low_g, high_c, back_c, back_r]))
    g, c, cb, rb = (float(v) for v in np.exp(fit.x))
    worst = float(np.max(np.abs(fitted(fit.x) - measured) / np.abs(measured)))
    return (1 / g, c, cb, rb), worst


def integrator_fit(freq, transfer, band=(2e6, 100e6)):
    """gain and sampling pole of the restorer, transfer = gint / (s (1 + s tau)^2) from sense voltage to
    correction current (sign removed); returns gint, tau and the worst relative error in the band"""
    from scipy.optimize import least_squares
    freq, transfer = np.asarray(freq, float), np.asarray(transfer, complex)
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 5 or not np.all(np.isfinite(transfer[inside])):
        raise ModelError("integrator fit: too few points in the band")
    omega = 2 * np.pi * freq[inside]
    scaled = transfer[inside] * 1j * omega
    lag = -np.angle(scaled)
    if np.median(np.abs(scaled)) <= 0 or not np.all(lag > -np.pi / 4) or not np.all(lag < 3 * np.pi / 4):
        raise ModelError("integrator fit: the transfer is not an integrator over the band")

    def model(theta):
        return math.exp(theta[0]) / (1 + 1j * omega * math.exp(theta[1])) ** 2

    def residual(theta):
        error = (model(theta) - scaled) / np.abs(scaled)
        return np.concatenate([error.real, error.imag])

    # start from the low-band gain and the phase lag, both direct readings
    start_tau = float(np.median(np.tan(np.clip(lag, 1e-4, 1.5) / 2) / omega))
    start = [math.log(float(np.abs(scaled[0]))), math.log(max(start_tau, 1e-12))]
    fit = least_squares(residual, start, x_scale=1.0)
    worst = float(np.max(np.abs(model(fit.x) - scaled) / np.abs(scaled)))
    return math.exp(fit.x[0]), math.exp(fit.x[1]), worst


def slew_fit(gint, steps, slopes):
    """largest rate r of r tanh(gint x / r) from the ramps after a small and a large step of x

    A ramp as fast as the linear rate at the large step gives a rate of 100 times that.
    """
    small, large = steps
    linear = gint * large
    if slopes[1] >= 0.98 * linear:
        return 100 * linear
    return float(brentq(lambda r: r * math.tanh(linear / r) - slopes[1], slopes[1] * 1.0001, 100 * linear))


def preamble(header, netlist, title):
    return (f"{title}\n.include {header}\n.include {netlist}\n"
            ".option method=gear reltol=1e-4 rshunt=1e12\n")


BIAS = """xbias vdd 0 ibias ithr dsel ib_gm ib_dly ib_rcf ib_rarm ib_czc ib_carm vref thp thn ig_czc ig_carm cfd_bias
vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
"""

# the control part of a deck that makes a list of runs, each writing its own data file
RUNS = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{runs}.endc
.end
"""

CHANNEL_CORE = """.include {root}/spice/cfd_channel.spice
xdut vdd 0 inp inn ibias ithr dsel out arm cfpp cfpn cfpp cfpn arpp arpn arpp arpn cfd_core
vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
vdsel dsel 0 0
vcm cm 0 1.65
rsrc cm inp 50
rcm cm inn 50
cout out 0 50f
carm arm 0 50f
"""

REST = CHANNEL_CORE + """.control
set num_threads=1
op
echo "result cf_rest = $&v(xdut.cfp)"
echo "result pp_rest = $&v(cfpp)"
let xcf = v(cfpp) - v(cfpn)
let xarm = v(arpp) - v(arpn)
echo "result xref_cf = $&xcf"
echo "result xref_arm = $&xarm"
echo "result dp_rest = $&v(xdut.dp)"
echo "result up_rest = $&v(xdut.up)"
echo "result ap_rest = $&v(xdut.armp)"
echo "result ibias_pin = $&v(ibias)"
echo "result ithr_pin = $&v(ithr)"
alter vdsel dc={vdd}
op
let xcf = v(cfpp) - v(cfpn)
let xarm = v(arpp) - v(arpn)
echo "result xref_cf_slow = $&xcf"
echo "result xref_arm_slow = $&xarm"
.endc
.end
"""

# half of each differential current into the p node and out of the n node
NODE = CHANNEL_CORE.replace("vdsel dsel 0 0", "vdsel dsel 0 {dsel}") + """icfp 0 xdut.cfp pwl({cf})
icfn xdut.cfn 0 pwl({cf})
iarp 0 xdut.armp pwl({arm})
iarn xdut.armn 0 pwl({arm})
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p {stop} 0 200p
let node = v(xdut.cfp) - v(xdut.cfn)
let anode = v(xdut.armp) - v(xdut.armn)
wrdata {name}.dat node anode
.endc
.end
"""


# each loop closed at dc and opened for ac at its restorer's sense input: a choke from the first-stage
# output, the sense input held by a large capacitor through which it can be driven
NODE_AC = CHANNEL_CORE.replace(
    "xdut vdd 0 inp inn ibias ithr dsel out arm cfpp cfpn cfpp cfpn arpp arpn arpp arpn cfd_core",
    "xdut vdd 0 inp inn ibias ithr dsel out arm cfpp cfpn cfxp cfxn arpp arpn arxp arxn cfd_core") + """lcfp cfpp cfxp 1k
lcfn cfpn cfxn 1k
larp arpp arxp 1k
larn arpn arxn 1k
ccfp cfxp scfp 1
ccfn cfxn scfn 1
carp arxp sarp 1
carn arxn sarn 1
vscfp scfp 0 dc 0 ac 0
vscfn scfn 0 dc 0 ac 0 180
vsarp sarp 0 dc 0 ac 0
vsarn sarn 0 dc 0 ac 0 180
icfp 0 xdut.cfp dc 0 ac 0.5
icfn xdut.cfn 0 dc 0 ac 0.5
iarp 0 xdut.armp dc 0 ac 0.5
iarn xdut.armn 0 dc 0 ac 0.5
""" + RUNS

# one ac run injects current into the nodes, the other drives the sense inputs
NODE_AC_RUN = """alter icfp acmag={current}
alter icfn acmag={current}
alter iarp acmag={current}
alter iarn acmag={current}
alter vscfp acmag={drive}
alter vscfn acmag={drive}
alter vsarp acmag={drive}
alter vsarn acmag={drive}
ac dec 20 100k 1g
let z = v(xdut.cfp) - v(xdut.cfn)
let za = v(xdut.armp) - v(xdut.armn)
wrdata {kind}_{label}.dat real(z) imag(z) real(za) imag(za)
"""


def pwl(time, value, step=100e-12):
    grid = np.arange(time[0], time[-1], step)
    return " ".join(f"{t:.5e} {v:.6e}" for t, v in zip(grid, np.interp(grid, time, value)))


# the model channel, fed as the transistor channel is
MODEL_HEAD = """{title}
{loads}.include {header}
.include {params}
.include {root}/model/cfd_channel_model.spice
.option method=gear reltol=1e-4
xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel_model
vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
cout out 0 50f
carm arm 0 50f
"""

GM = BIAS + """vdsel dsel 0 0
x1 vdd 0 inp inn ib_gm dsel dp dn up un ap an cfd_gm
vip inp 0 dc 1.65
vin inn 0 dc 1.65
vdp dp 0 {dp}
vdn dn 0 {dp}
vup up 0 {up}
vun un 0 {up}
vap ap 0 {ap}
van an 0 {ap}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vip 0.9 2.4 0.01
let vd = v(inp) - v(inn)
let idl = i(vdp) - i(vdn)
let iun = i(vup) - i(vun)
let iar = i(vap) - i(van)
wrdata gm.dat vd idl iun iar
* slow-range input network: the undelayed copy in each range, at the rest point
alter vip dc=1.65
alter vip ac=1
ac dec 10 1k 10meg
let fast = i(vup) - i(vun)
alter vdsel dc={vdd}
ac dec 10 1k 10meg
let slow = i(vup) - i(vun)
let ratio = slow / ac1.fast
wrdata gm_ac.dat real(ratio) imag(ratio)
.endc
.end
"""

DELAY = BIAS + """.param vpeak=0.1 range=0 tdecay=40n tpole=2.5n peakgain=0.76678
vdsel dsel 0 {{range*{vdd}}}
* the transconductor drives the chain through ammeters; the cf outputs are held at their rest level
xgm vdd 0 inp inn ib_gm dsel gdp gdn gup gun gap gan cfd_gm
vmdp gdp dp 0
vmdn gdn dn 0
vmup gup up 0
vmun gun un 0
vap gap 0 {ap}
van gan 0 {ap}
x1 vdd 0 dsel ib_dly dp dn up un cfp cfn cfd_delay
vcfp cfp 0 {cf}
vcfn cfn 0 {cf}
* unit pulse: exponential decay through three real poles, as the stimulus, on inp through 50 ohm
vstep step 0 pulse(0 1 5n 10p 10p 1 2)
chp step hp {{tdecay/1k}}
rhp hp 0 1k
e1 b1 0 hp 0 1
r1 b1 p1 1k
c1 p1 0 {{tpole/1k}}
e2 b2 0 p1 0 1
r2 b2 p2 1k
c2 p2 0 {{tpole/1k}}
e3 b3 0 p2 0 1
r3 b3 shape 1k
c3 shape 0 {{tpole/1k}}
vcm cm 0 1.65
esrc src0 cm shape 0 {{vpeak/peakgain}}
vofs src src0 dc 0
rsrc src inp 50
rcm cm inn 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vofs -0.02 0.02 0.04
let drive = (i(vmdp) - i(vmdn)) * 1e3
let undelayed = (i(vmup) - i(vmun)) * 1e3
let icf = (i(vcfp) - i(vcfn)) * 1e3
wrdata delay_dc.dat drive undelayed icf
{runs}
.endc
.end
"""

DELAY_RUN = """alterparam vpeak={vpeak}
alterparam range={range}
alterparam tdecay={tdecay}
alterparam tpole={tpole}
alterparam peakgain={peakgain}
reset
tran 10p {stop} 0 50p
let vin = v(inp) - v(inn)
let drive = (i(vmdp) - i(vmdn)) * 1e3
let undelayed = (i(vmup) - i(vmun)) * 1e3
let iarm = (i(vap) - i(van)) * 1e3
let icf = (i(vcfp) - i(vcfn)) * 1e3
wrdata {name}.dat vin drive undelayed iarm icf
"""

CMP = BIAS + """vdsel dsel 0 0
x1 vdd 0 ib_czc ig_czc vdd inp inn pp pn q qb cfd_cmp
x2 vdd 0 ib_carm ig_carm 0 inp inn app apn aq aqb cfd_cmp
* the sense inputs of the restorers load the first-stage outputs in the channel
x3 vdd 0 ib_rcf vref sp sn pp pn vref vref cfd_blr
x4 vdd 0 ib_rarm vref asp asn app apn thn thp cfd_blr
vsp sp 0 {cf}
vsn sn 0 {cf}
vasp asp 0 {cf}
vasn asn 0 {cf}
* the latch loads both comparators as in the channel
x5 vdd 0 q qb aq aqb out arm cfd_arm
cout out 0 50f
carm arm 0 50f
vcm cm 0 {cf}
vdiff d 0 dc -0.02 ac 1
einp inp cm d 0 0.5
einn inn cm d 0 -0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
ac dec 20 100k 1g
let x = v(pp) - v(pn)
let ax = v(app) - v(apn)
wrdata cmp_ac.dat real(x) imag(x) real(ax) imag(ax)
dc vdiff -1 1 0.01
let x = v(pp) - v(pn)
let vd = v(d)
wrdata cmp_lin.dat vd x
dc vdiff -0.002 0.002 0.00002
let x = v(pp) - v(pn)
let ax = v(app) - v(apn)
let vd = v(d)
wrdata cmp_up.dat vd x ax v(q) v(aq)
dc vdiff 0.002 -0.002 -0.00002
let x = v(pp) - v(pn)
let ax = v(app) - v(apn)
let vd = v(d)
wrdata cmp_down.dat vd x ax v(q) v(aq)
.endc
.end
"""

# the comparator driven by cf node waveforms of the node decks, one source a waveform, one selected a run
CMP_NODE = CMP[:CMP.index("vdiff d 0")] + """{sources}bdiff d 0 v = {select}
einp inp cm d 0 0.5
einn inn cm d 0 -0.5
""" + RUNS

CMP_NODE_RUN = """{alters}reset
tran 5p {stop} 0 50p
let x = v(pp) - v(pn)
let ax = v(app) - v(apn)
let vd = v(d)
wrdata {name}.dat vd x v(q) ax v(aq)
"""

# node waveforms of the 100 mV pulses scaled to the three amplitudes of the model bench, each from
# shortly before its negative lobe to well after its crossing
NODE_EDGE_SCALES = (1.0, 1.9, 3.7)
NODE_EDGE_LEAD = 1e-9
NODE_EDGE_SPAN = 24e-9


def node_edge(time, voltage):
    """time from the start and deviation of a cf node waveform, from 1 ns before its negative lobe reaches
    a fifth of its depth to the end of the span"""
    time, voltage = np.asarray(time), np.asarray(voltage) - voltage[0]
    cross = lobe_crossing(time, voltage)
    before = time < cross
    depth = float(np.min(voltage[before]))
    if depth >= 0:
        raise ModelError("node edge: no negative lobe before the crossing")
    start = float(time[int(np.argmax(voltage < 0.2 * depth))]) - NODE_EDGE_LEAD
    grid = np.arange(0, NODE_EDGE_SPAN, 50e-12)
    return grid, np.interp(grid + start, time, voltage)


BLR = BIAS + """vdsel dsel 0 0
x1 vdd 0 ib_rcf vref sp sn xp xn vref vref cfd_blr
vsp sp 0 {cf}
vsn sn 0 {cf}
vxc xc 0 {xcm}
* a step of the sensed input from rest
vstep d 0 pwl(0 0 20n 0 20.05n {x1})
exp xp xc d 0 0.5
exn xn xc d 0 -0.5
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 60n 0 50p
let icorr = (i(vsp) - i(vsn)) * 1e3
wrdata {name}.dat icorr
.endc
.end
"""

LATCH = BIAS + """vdsel dsel 0 0
* the latch clocked by the cf comparator and armed by the arming comparator, as in the channel: armed at
* 1 ns, the cf input through zero at 25 ns at a 100 mV pulse's slope, disarmed at 27 ns
x1 vdd 0 ib_czc ig_czc vdd cp cn pp pn zc zcb cfd_cmp
x2 vdd 0 ib_carm ig_carm 0 ap an app apn ar arb cfd_cmp
x3 vdd 0 zc zcb ar arb out arm cfd_arm
cout out 0 50f
carm arm 0 50f
vcm cm 0 {cf}
vcf d 0 pwl(0 -0.02 24n -0.02 26n 0.02 50n 0.02)
ecp cp cm d 0 0.5
ecn cn cm d 0 -0.5
varm e 0 pwl(0 -0.02 1n -0.02 1.1n 0.02 27n 0.02 27.1n -0.02)
eap ap cm e 0 0.5
ean an cm e 0 -0.5
.control
set num_threads=1
tran 5p 50n 0 20p
meas tran clock when v(zc)={half} rise=1
meas tran rise when v(out)={half} rise=1
meas tran fall when v(out)={half} fall=1
meas tran armed when v(ar)={half} rise=1
meas tran armpin when v(arm)={half} rise=1
echo "result latch_armed = $&armed"
echo "result latch_armpin = $&armpin"
echo "result latch_clock = $&clock"
echo "result latch_rise = $&rise"
echo "result latch_fall = $&fall"
.endc
.end
"""


def complex_columns(data, first):
    return data[:, first] + 1j * data[:, first + 1]


def characterise(header, netlist, folder, vdd):
    """every model parameter at the corner of header, as a dict of .param names"""
    folder = Path(folder).resolve()
    p = {}
    half = vdd / 2

    # rest levels of the channel
    log = run_deck(folder, "rest", preamble(header, netlist, "rest: operating point of the channel")
                   + REST.format(root=ROOT, vdd=vdd))
    rest = read_results(log, ["cf_rest", "pp_rest", "xref_cf", "xref_arm", "dp_rest", "up_rest", "ap_rest",
                              "ibias_pin", "ithr_pin", "xref_cf_slow", "xref_arm_slow"])
    p["cf_xref"], p["arm_xref"] = rest["xref_cf"], rest["xref_arm"]
    p["cf_xref_slow"], p["arm_xref_slow"] = rest["xref_cf_slow"], rest["xref_arm_slow"]
    p["pin_ibias_r"] = rest["ibias_pin"] / 20e-6
    p["pin_ithr_r"] = rest["ithr_pin"] / 30e-6

    # every deck that needs only the rest levels, one after another
    shapes = {0: (40e-9, 2.5e-9, 0.76678, 60e-9), 1: (300e-9, 5e-9, 0.54772, 90e-9)}
    runs = "".join(DELAY_RUN.format(name=f"delay_{rng}_{mv}", vpeak=mv * 1e-3, range=rng, tdecay=f"{tdecay:g}",
                                    tpole=f"{tpole:g}", peakgain=peakgain, stop=f"{stop:g}")
                   for rng, (tdecay, tpole, peakgain, stop) in shapes.items() for mv in (100, 370))
    decks = {
        "gm": preamble(header, netlist, "gm: dc transfer of the three copies")
        + GM.format(vdd=vdd, dp=rest["dp_rest"], up=rest["up_rest"], ap=rest["ap_rest"]),
        "delay": preamble(header, netlist, "delay: transconductor and chain, outputs held")
        + DELAY.format(vdd=vdd, cf=rest["cf_rest"], ap=rest["ap_rest"], runs=runs),
        "cmp": preamble(header, netlist, "cmp: comparator transfer, trip points and delay")
        + CMP.format(vdd=vdd, cf=rest["cf_rest"]),
        "latch": preamble(header, netlist, "latch: clock to output and hold")
        + LATCH.format(vdd=vdd, half=half, cf=rest["cf_rest"]),
    }
    runs = "".join(f"alter vdsel dc={rng * vdd}\n" + NODE_AC_RUN.format(current=0.5, drive=0, kind="z", label=label)
                   + NODE_AC_RUN.format(current=0, drive=0.5, kind="y", label=label)
                   for rng, label in ((0, "fast"), (1, "slow")))
    decks["node_ac"] = (preamble(header, netlist, "node_ac: summing nodes and restorers, loops opened for ac")
                        + NODE_AC.format(root=ROOT, vdd=vdd, runs=runs))
    for step in (0.5, 2.0):
        decks[f"blr_{step:g}"] = (preamble(header, netlist, "blr: correction current after a sensed step")
                                  + BLR.format(vdd=vdd, cf=rest["cf_rest"], xcm=rest["pp_rest"], x1=step,
                                               name=f"blr_{step:g}"))
    logs = run_decks(folder, decks)

    # transconductor: clipping of each copy from its dc transfer into the channel rest levels
    gm = read_columns(folder / "gm.dat", 5)
    gd, ld = tanh_fit(gm[:, 1], gm[:, 2])
    gu, lu = tanh_fit(gm[:, 1], gm[:, 3])
    ga, la = tanh_fit(gm[:, 1], gm[:, 4])
    p["gm_fit"] = max(tanh_error(gm[:, 1], gm[:, k], g, lim) for k, g, lim in ((2, gd, ld), (3, gu, lu), (4, ga, la)))
    if p["gm_fit"] > TANH_FIT_SHARE:
        raise ModelError(f"transconductor clipping fit off by up to {p['gm_fit']:.1%} of its limit")
    if not (gd * gu > 0 and ga * gu > 0):
        raise ModelError(f"transconductor copies of unlike sign: {gd:g} {gu:g} {ga:g}")
    p["gm_ilim_d"], p["gm_ilim_u"], p["gm_ilim_a"] = ld, lu, la

    # slow-range input network: the slow copy against the fast one, up to 10 MHz, above which the
    # ratio only carries the two ranges' unlike gate loading
    ac = read_columns(folder / "gm_ac.dat", 3)
    p["gm_pz_ratio"], p["gm_pz_tau"], p["gm_pz_fit"] = pole_zero_fit(ac[:, 0], ac[:, 1] + 1j * ac[:, 2])

    # transconductor into the chain, the chain's outputs held at the cf rest level: 100 and 370 mV, each range
    data = read_columns(folder / "delay_0_100.dat", 6)
    time, vin = data[:, 0], data[:, 1]
    gain_u, p["gm_tau"], p["gm_tau2"] = pole_pulse_fit(time, vin, data[:, 3] * 1e-3)
    gain_d, _, _ = pole_pulse_fit(time, vin, data[:, 2] * 1e-3)
    gain_a, p["gm_tau_a"], p["gm_tau2_a"] = pole_pulse_fit(time, vin, data[:, 4] * 1e-3)
    sign = 1.0 if gain_u > 0 else -1.0
    p["gm_gm"] = abs(gain_u)
    p["gm_gain_d"], p["gm_gain_a"] = gain_d / gain_u, gain_a / gain_u
    if p["gm_gain_d"] <= 0 or p["gm_gain_a"] <= 0:
        raise ModelError("transconductor copies of unlike sign into the chain")
    dc = read_columns(folder / "delay_dc.dat", 4)
    drive, undelayed, icf = (dc[1, k] - dc[0, k] for k in (1, 2, 3))
    p["dly_gain"] = float((icf + undelayed) / drive) if drive else 0.0
    if not 0.5 < p["dly_gain"] < 1.5:
        raise ModelError(f"delay path gain {p['dly_gain']:g} at dc")

    # chain: stage time constant from the 100 mV crossing of the cf current, stage bias from the shift to 370 mV
    for rng, label, guess in ((0, "fast", 0.9e-9), (1, "slow", 1.5e-9)):
        cases = []
        for mv in (100, 370):
            data = read_columns(folder / f"delay_{rng}_{mv}.dat", 6)
            time = data[:, 0]
            drive, undelayed, icf = (sign * (data[:, k] - data[0, k]) for k in (2, 3, 5))
            grid = np.arange(time[0], time[-1], 20e-12)
            cross = lobe_crossing(time, icf)
            cases.append((grid, np.interp(grid, time, drive), np.interp(grid, time, undelayed), p["dly_gain"], cross))
        p[f"dly_tau_{label}"], p[f"dly_ibias_{label}"] = chain_fit(cases, guess)
    p["dly_vsel"] = half
    # assumed, not measured: the chain's output capacitance belongs to the node fitted below, and 10 ps
    # only keeps the model's cf output from being an algebraic node
    p["dly_tau_out"] = 10e-12

    # comparator: first-stage gain and pole under the restorer's sense input, swing, trip points, decision stages
    stage = read_columns(folder / "cmp_ac.dat", 5)
    stage_cf, stage_arm = complex_columns(stage, 1), complex_columns(stage, 3)
    p["cmp_a1"], p["cmp_tau1"] = pole_fit(stage[:, 0], stage_cf)
    lin = read_columns(folder / "cmp_lin.dat", 3)
    _, p["cmp_vlin"] = tanh_fit(lin[:, 1], lin[:, 2])
    p["cmp_vlin"] /= p["cmp_a1"]
    up, down = read_columns(folder / "cmp_up.dat", 6), read_columns(folder / "cmp_down.dat", 6)
    for label, col_x, col_q in (("cf", 2, 4), ("arm", 3, 5)):
        rise = crossing(up[:, 0], up[:, col_q], half, +1)
        fall = crossing(down[:, 0][::-1], down[:, col_q][::-1], half, +1)
        x_rise = float(np.interp(rise, up[:, 0], up[:, col_x]))
        x_fall = float(np.interp(fall, down[:, 0][::-1], down[:, col_x][::-1]))
        p[f"cmp{label}_vtrip"] = 0.5 * (x_rise + x_fall)
        p[f"cmp{label}_hyst"] = 0.5 * (x_rise - x_fall)

    # summing nodes and restorers, each loop opened for ac: the node impedance with the sense input held,
    # and the correction current per volt of sense input
    guesses = {}
    for label, column in (("cf", 1), ("arm", 3)):
        for rng in ("fast", "slow"):
            z, y = (read_columns(folder / f"{kind}_{rng}.dat", 5) for kind in ("z", "y"))
            impedance = z[:, column] + 1j * z[:, column + 1]
            node_voltage = y[:, column] + 1j * y[:, column + 1]
            values, p[f"ac_{label}_node_err_{rng}"] = node_fit(z[:, 0], impedance)
            (p[f"ac_{label}_rload_{rng}"], p[f"ac_{label}_cnode_{rng}"], p[f"ac_{label}_cback_{rng}"],
             p[f"ac_{label}_rback_{rng}"]) = values
            gint, tau_s, p[f"ac_{label}_int_err_{rng}"] = integrator_fit(z[:, 0], -node_voltage / impedance)
            p[f"ac_{label}_gint_{rng}"], p[f"ac_{label}_tau_s_{rng}"] = gint, tau_s
            worst = max(p[f"ac_{label}_node_err_{rng}"], p[f"ac_{label}_int_err_{rng}"])
            if worst > AC_FIT_SHARE:
                raise ModelError(f"{label} node, {rng} range: ac fit off by up to {worst:.1%}")
        guesses[label] = (p[f"ac_{label}_rload_fast"], p[f"ac_{label}_cnode_fast"] + p[f"ac_{label}_cback_fast"],
                          p[f"ac_{label}_gint_fast"], p[f"ac_{label}_tau_s_fast"])

    # the same nodes and restorers in the time domain: the chain's 100 mV cf current and the arming copy
    # injected into the channel's nodes with every loop closed, in each range's pulse shape, fitted from
    # the ac readings as the start
    runs = {}
    for rng, label in ((0, "fast"), (1, "slow")):
        data = read_columns(folder / f"delay_{rng}_100.dat", 6)
        time = data[:, 0]
        icf, iarm = (sign * (data[:, k] - data[0, k]) * 1e-3 for k in (5, 4))
        decks[f"node_{label}"] = (preamble(header, netlist, f"node: summing-node currents, {label} range")
                                  + NODE.format(root=ROOT, vdd=vdd, dsel=rng * vdd, cf=pwl(time, icf / 2),
                                                arm=pwl(time, iarm / 2), stop=f"{time[-1]:g}", name=f"node_{label}"))
        runs[label] = (time, icf, iarm)
    run_decks(folder, {name: decks[name] for name in ("node_fast", "node_slow")})
    for label in ("fast", "slow"):
        runs[label] += (read_columns(folder / f"node_{label}.dat", 3),)
    # the slow range loads the cf node more (its chain's switched capacitance behind the last stage), which
    # the model carries as a current pole of the chain in that range
    for label, current, column in (("cf", 1, 1), ("arm", 2, 2)):
        guess = guesses[label]
        fit_runs = []
        for rng, (time, icf, iarm, node) in runs.items():
            voltage = np.interp(time, node[:, 0], node[:, column] - node[0, column])
            fit_runs.append((time, (icf, iarm)[current - 1], voltage, label == "cf" and rng == "slow"))
        # the cf comparator times the zero crossing; the arming one the crossing of the threshold
        level = 0.0 if label == "cf" else -p["arm_xref"] / p["cmp_a1"]
        values, extra, p[f"{label}_fit"] = node_pulse_fit(fit_runs, p["cmp_a1"], p["cmp_tau1"], guess, level)
        if p[f"{label}_fit"] > NODE_FIT_SHARE:
            raise ModelError(f"{label} node fit: waveform off by up to {p[label + '_fit']:.1%} of its peak")
        p[f"{label}_rload"], p[f"{label}_cnode"], p[f"{label}_gint"], tau_s = values
        p[f"{label}_tau_s1"] = p[f"{label}_tau_s2"] = tau_s
        if extra is not None:
            p["dly_tau_out_slow"] = extra

    # comparator decision stages, timed from q at half swing on the cf node waveforms
    sources, names = [], []
    for label in ("fast", "slow"):
        node = runs[label][3]
        grid, edge = node_edge(node[:, 0], node[:, 1])
        for k, scale in enumerate(NODE_EDGE_SCALES):
            name = f"node_edge_{label}_{k}"
            sources.append(f"v{name} w{len(names)} 0 pwl({pwl(grid + 1e-9, scale * edge)})\n")
            names.append(name)
    select = " + ".join(f"{{gw{i}}} * v(w{i})" for i in range(len(names)))
    params = ".param " + " ".join(f"gw{i}=0" for i in range(len(names))) + "\n"
    node_runs = "".join(CMP_NODE_RUN.format(
        alters="".join(f"alterparam gw{j}={int(i == j)}\n" for j in range(len(names))), name=name,
        stop=f"{NODE_EDGE_SPAN + 1e-9:g}") for i, name in enumerate(names))
    run_deck(folder, "cmp_node", preamble(header, netlist, "cmp_node: comparator on cf node waveforms")
             + CMP_NODE.format(vdd=vdd, cf=rest["cf_rest"], sources=params + "".join(sources),
                               select=select, runs=node_runs))
    grid = np.arange(0, NODE_EDGE_SPAN + 1e-9, 5e-12)
    rows, delays, rises = [], [], []
    for name in names:
        data = read_columns(folder / f"{name}.dat", 6)
        time, x, q = data[:, 0], data[:, 2], data[:, 3]
        rows.append(np.interp(grid, time, x))
        delays.append(crossing(time, q, half, +1, after=1e-9))
        rises.append(rise_tau(time, q, 0.1 * vdd, 0.9 * vdd, 1e-9))
    p["cmp_tauq"] = float(np.median(rises))
    (p["cmp_gain"], p["cmp_swing"], p["cmp_tau2"]), p["cmp_fit_ps"] = cascade_fit(
        grid, np.array(rows), delays, p["cmpcf_vtrip"], (12.0, 0.17, 0.8e-9), p["cmp_tauq"])

    # restorer: saturated correction current, and the ramp rate after a small and a large step
    slopes, limits = [], []
    for step in (0.5, 2.0):
        blr = read_columns(folder / f"blr_{step:g}.dat", 2)
        time, icorr = blr[:, 0], blr[:, 1]
        limits.append(abs(float(np.mean(icorr[time > 55e-9]))))
        start = float(np.mean(icorr[(time > 15e-9) & (time < 20e-9)]))
        moving = (time > 20.5e-9) & (np.abs(icorr - start) < 0.5 * abs(limits[-1] + abs(start)))
        if moving.sum() < 5:
            raise ModelError("blr: the correction current did not ramp after the step")
        slopes.append(abs(float(np.polyfit(time[moving], icorr[moving], 1)[0])) * 1e-3)
    p["cf_icmax"] = p["arm_icmax"] = float(np.mean(limits))
    p["cf_srate"] = p["arm_srate"] = slew_fit(p["cf_gint"], (0.5, 2.0), slopes)

    # latch: clock to output and the least output width
    latch = read_results(logs["latch"], ["latch_clock", "latch_rise", "latch_fall", "latch_armed", "latch_armpin"])
    if not latch["latch_clock"] < latch["latch_rise"] < latch["latch_fall"]:
        raise ModelError("latch: the output edges are out of order")
    if not latch["latch_armed"] < latch["latch_armpin"]:
        raise ModelError("latch: the arm pin rose before the arming state")
    p["arm_tau_out"] = (latch["latch_rise"] - latch["latch_clock"]) / LN2_TWO_POLES
    p["arm_thold"] = latch["latch_fall"] - latch["latch_rise"]
    p["arm_tau_arm"] = (latch["latch_armpin"] - latch["latch_armed"]) / LN2_TWO_POLES

    return p


def write_params(params, path):
    lines = [f".param {name}={value:.6g}" for name, value in sorted(params.items())]
    Path(path).write_text("* model parameters, written by model/characterise.py\n" + "\n".join(lines) + "\n")


if __name__ == "__main__":
    import sys
    header, netlist, folder, vdd = sys.argv[1], sys.argv[2], sys.argv[3], float(sys.argv[4])
    try:
        params = characterise(header, netlist, folder, vdd)
    except ModelError as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)
    write_params(params, Path(folder) / "model_params.spice")
    for name, value in sorted(params.items()):
        print(f"{name} = {value:.6g}")
