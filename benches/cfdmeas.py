#!/usr/bin/env python3
"""Measurements of the Gibra channel benches that .meas cannot make.

Each subcommand reads what its deck wrote into the run folder and prints figures as `name = value`.
A missing or unreadable input, or a figure that cannot be formed, ends with a non-zero exit and no
figure, so that the row fails rather than passing on a stale or partial value.
"""
import argparse
import math
import os
import re
import sys

import numpy as np

MIN_WIDTH = 5e-9
THRESHOLD_MV = 30.0


class MeasureError(Exception):
    pass


# reading

def read_table(path, columns):
    """ngspice wrdata with wr_singlescale and wr_vecnames: a header line, then time and the vectors"""
    if not os.path.isfile(path):
        raise MeasureError("missing data file %s" % path)
    with open(path) as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasureError("unreadable data in %s: %s" % (path, error))
    if data.size == 0 or data.shape[1] != len(header):
        raise MeasureError("%s: %d columns for %d names" % (path, data.shape[1] if data.size else 0, len(header)))
    if not np.all(np.isfinite(data)):
        raise MeasureError("%s holds values that are not finite" % path)
    table = {name: data[:, i] for i, name in enumerate(header)}
    missing = [c for c in columns if c not in table]
    if missing:
        raise MeasureError("%s lacks %s" % (path, ", ".join(missing)))
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError("%s: time runs backwards" % path)
    return table


def read_stimulus(path):
    """onsets (s) and amplitudes (V) from the header of a PWL file written by stimulus.py"""
    if not os.path.isfile(path):
        raise MeasureError("missing stimulus %s" % path)
    onsets = amplitudes = stop = None
    with open(path) as handle:
        for line in handle:
            if not line.startswith("*"):
                break
            words = line[1:].split()
            if words and words[0] == "onsets_ns":
                onsets = np.array([float(w) for w in words[1:]]) * 1e-9
            elif words and words[0] == "amplitudes_mv":
                amplitudes = np.array([float(w) for w in words[1:]]) * 1e-3
            elif words and words[0] == "stop_ns":
                stop = float(words[1]) * 1e-9
    if onsets is None or amplitudes is None or stop is None or len(onsets) != len(amplitudes) or len(onsets) == 0:
        raise MeasureError("%s has no onsets, amplitudes and stop in its header" % path)
    return onsets, amplitudes, stop


# edges

def crossings(time, value, level, direction):
    """interpolated times where value crosses level, rising (+1) or falling (-1)"""
    above = value > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def output_pulses(time, out, level):
    """(rise, width) of each output pulse; a pulse still high at the end has width to the end"""
    rises = crossings(time, out, level, +1)
    falls = crossings(time, out, level, -1)
    pulses = []
    for rise in rises:
        later = falls[falls > rise]
        pulses.append((rise, (later[0] if len(later) else time[-1]) - rise))
    return pulses


def windows(onsets, stop):
    ends = np.append(onsets[1:], stop)
    return list(zip(onsets, ends))


# figures

def count_errors(time, out, onsets, amplitudes, stop, level, threshold, min_width=MIN_WIDTH, count_early=True,
                 cuts=()):
    """pulses without exactly the due number of outputs, outputs under 5 ns, and the delays of good ones

    A cut (a range switch, say) ends the window of the pulse before it, so that what the cut itself
    gives up to the next onset is judged apart.
    """
    pulses = output_pulses(time, out, level)
    errors = 0
    delays = {}
    for i, (start, end) in enumerate(windows(onsets, stop)):
        end = min([end] + [c for c in cuts if c > start])
        inside = [(r, w) for r, w in pulses if start <= r < end]
        due = 1 if amplitudes[i] * 1e3 > threshold else 0
        if len(inside) != due:
            errors += 1
        errors += sum(1 for _, width in inside if width < min_width)
        if due and len(inside) == 1:
            delays[i] = inside[0][0] - start
    if count_early:
        errors += sum(1 for r, _ in pulses if r < onsets[0])
    return errors, delays


def walk_ps(delays, amplitudes, errors, threshold):
    """peak-to-peak delay spread over the pulses due an output; None unless every pulse behaved"""
    due = [i for i, a in enumerate(amplitudes) if a * 1e3 > threshold]
    if errors or len(due) < 2 or any(i not in delays for i in due):
        return None
    values = [delays[i] for i in due]
    return (max(values) - min(values)) * 1e12


def baseline(time, value, start, end):
    inside = (time >= start) & (time < end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples between %g and %g s" % (start, end))
    return float(np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def pulse_peak(time, value, start, end, base):
    inside = (time >= start) & (time < end)
    if not np.any(inside):
        raise MeasureError("no samples in the pulse window")
    return float(np.max(value[inside]) - base)


def baseline_shift_pct(time, cf, onsets, quiet, last):
    """100 |shift| / peak: shift of the CF baseline just before the last pulses of a train"""
    base = baseline(time, cf, onsets[0] - quiet, onsets[0] - 1e-9)
    peak = pulse_peak(time, cf, onsets[0], onsets[1], base)
    if peak <= 0:
        raise MeasureError("CF peak is not positive")
    before = [baseline(time, cf, t - 6e-9, t - 1e-9) for t in onsets[-last:]]
    return 100.0 * abs(np.mean(before) - base) / peak


def mean_current_ma(time, current, start, end):
    """magnitude of the mean supply current over [start, end), in mA"""
    return abs(baseline(time, current, start, end)) * 1e3


def arm_lead_ns(time, zc, ar, level, start, end, out_rise):
    """arming edge to the zero-crossing edge that clocked the output, positive when arming leads"""
    arms = [t for t in crossings(time, ar, level, +1) if start <= t < end]
    clocks = [t for t in crossings(time, zc, level, +1) if start <= t <= out_rise]
    if not arms or not clocks:
        raise MeasureError("no arming or clock edge before the output")
    return (clocks[-1] - arms[0]) * 1e9


def zero_crossing(time, value, start, end):
    """rising crossing of zero that follows the negative lobe, before the positive peak"""
    inside = (time >= start) & (time < end)
    t, v = time[inside], value[inside]
    if len(t) < 3:
        raise MeasureError("no samples in the pulse window")
    peak = np.argmax(v)
    if peak == 0 or v[peak] <= 0:
        raise MeasureError("no positive lobe in the pulse window")
    dip = np.argmin(v[:peak])
    if v[dip] >= 0:
        raise MeasureError("no negative lobe before the positive one")
    ups = crossings(t[dip:peak + 1], v[dip:peak + 1], 0.0, +1)
    return float(ups[0])


def loop_gain_tian(v1, i1, v2, i2):
    """return ratio from the two runs of Tian's method at a break with a series voltage source

    run 1: unit voltage in series, v1 = voltage on the load side, i1 = current through the source
    from the load side; run 2: unit current into the load side, same probes.
    """
    v1, i1, v2, i2 = (np.asarray(x, dtype=complex) for x in (v1, i1, v2, i2))
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, gain):
    """phase margin (deg) and crossover (Hz) of a return ratio that starts above unity"""
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero(magnitude < 1.0)[0]
    if magnitude[0] <= 1.0 or len(below) == 0:
        raise MeasureError("no unity-gain crossover in the sweep")
    k = below[0]
    lf = np.log(freq[k - 1:k + 1])
    lm = np.log(magnitude[k - 1:k + 1])
    fraction = -lm[0] / (lm[1] - lm[0])
    crossover = math.exp(lf[0] + fraction * (lf[1] - lf[0]))
    phase_c = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    # low-frequency phase of a stable negative loop lies between 0 and -90 deg
    phase_c -= 360.0 * round(phase[0] / 360.0)
    return 180.0 + phase_c, crossover


def settle_time(time, signals, tolerances, finals, start, end):
    """last time in [start, end) at which any signal lies outside its tolerance of its final value"""
    inside = (time >= start) & (time < end)
    if not np.any(inside):
        raise MeasureError("no samples in the settling window")
    bad = np.zeros(np.count_nonzero(inside), dtype=bool)
    for value, tolerance, final in zip(signals, tolerances, finals):
        bad |= np.abs(value[inside] - final) > tolerance
    if bad[-1]:
        return None
    if not np.any(bad):
        return 0.0
    return float(time[inside][np.nonzero(bad)[0][-1] + 1] - start)


def lobes(time, deviation, tolerance):
    """excursions of a deviation beyond +/- tolerance, in order: (sign, extreme, end time) each

    A lobe is a run of samples beyond the tolerance on one side; it ends where the deviation
    comes back inside the tolerance or crosses to the other side.
    """
    if tolerance <= 0:
        raise MeasureError("the tolerance of the lobe count is not positive")
    side = np.where(deviation > tolerance, 1, np.where(deviation < -tolerance, -1, 0))
    found = []
    i, n = 0, len(side)
    while i < n:
        if side[i] == 0:
            i += 1
            continue
        j = i
        while j + 1 < n and side[j + 1] == side[i]:
            j += 1
        part = deviation[i:j + 1]
        extreme = float(part[np.argmax(np.abs(part))])
        found.append((int(side[i]), extreme, float(time[j])))
        i = j + 1
    return found


def pulse_settling(time, value, onset, end, share=0.01):
    """lobes of a restored pulse beyond share of its largest excursion, and its settling time after onset

    The baseline is taken over the 20 ns before onset. Returns the lobes, the extreme of the last
    lobe as a share of the largest (negative when the two lie on opposite sides), and the time from
    onset after which the pulse stays within that share (settle_time).
    """
    base = baseline(time, value, onset - 20e-9, onset - 1e-9)
    inside = (time >= onset) & (time < end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError("no samples in the settling window")
    deviation = value[inside] - base
    largest = float(deviation[np.argmax(np.abs(deviation))])
    if largest == 0.0:
        raise MeasureError("the pulse leaves no excursion")
    found = lobes(time[inside], deviation, share * abs(largest))
    settle = settle_time(time, [value], [share * abs(largest)], [base], onset, end)
    if settle is None:
        raise MeasureError("the pulse does not settle within %g of its peak before %g s" % (share, end))
    return found, found[-1][1] / largest, settle


def trip_point(sweep, state, level):
    """first sweep value where state crosses level going up"""
    up = crossings(sweep, state, level, +1)
    if len(up) == 0:
        raise MeasureError("comparator never tripped over the sweep")
    return float(up[0])


def noise_shares(names_values, blocks):
    """share of the integrated output noise power of each block, by instance name"""
    total = sum(v * v for _, v in names_values)
    if total <= 0:
        raise MeasureError("no noise contributions")
    shares = {b: 0.0 for b in blocks}
    for name, value in names_values:
        for block in blocks:
            if ".%s." % block in name:
                shares[block] += value * value
                break
    return {b: 100.0 * p / total for b, p in shares.items()}


def read_ascii_raw(path):
    """names and a (points, variables) array from an ngspice ascii raw file of one real plot"""
    if not os.path.isfile(path):
        raise MeasureError("missing %s" % path)
    with open(path) as handle:
        lines = handle.read().split("\n")
    try:
        count = int(next(l for l in lines if l.startswith("No. Variables:")).split(":")[1])
        points = int(next(l for l in lines if l.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:")
        names = [lines[start + 1 + k].split("\t")[2] for k in range(count)]
        values = [float(l.split()[-1]) for l in lines[lines.index("Values:") + 1:] if l.strip()]
    except (StopIteration, ValueError, IndexError) as error:
        raise MeasureError("unreadable raw file %s: %s" % (path, error))
    if len(values) != count * points:
        raise MeasureError("%s holds %d values for %d x %d" % (path, len(values), points, count))
    return names, np.array(values).reshape(points, count)


def device_noise(names, data):
    """rms output noise of each device (its total density, not its parts) and of the whole"""
    freq = data[:, 0]
    total = math.sqrt(np.trapezoid(data[:, names.index("onoise_spectrum")] ** 2, freq))
    devices = []
    for k, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        device = name[len("onoise_"):]
        if re.search(r"(nsg13_hv_[np]mos|\.nr1)$", device):
            devices.append((device, math.sqrt(np.trapezoid(data[:, k] ** 2, freq))))
    return total, devices


# commands

def emit(name, value, fmt="%.4g"):
    print(("%s = " + fmt) % (name, value))


def command_walk(args):
    table = read_table(os.path.join(args.dir, "walk.dat"), ["time", "out", "zc", "ar", "cf"])
    onsets, amplitudes, stop = read_stimulus(args.stimulus)
    time, out = table["time"], table["out"]
    level = args.vdd / 2.0
    errors, delays = count_errors(time, out, onsets, amplitudes, stop, level, args.threshold)
    figures = [("errors", errors, "%d")]
    figures += [("delay_%dmv_ns" % round(amplitudes[i] * 1e3), d * 1e9, "%.4g") for i, d in sorted(delays.items())]
    reference = [i for i, a in enumerate(amplitudes) if abs(a - 0.1) < 1e-6]
    if reference:
        i = reference[0]
        start, end = windows(onsets, stop)[i]
        base = baseline(time, table["cf"], start - 50e-9, start - 1e-9)
        figures.append(("cf_peak_mv", pulse_peak(time, table["cf"], start, end, base) * 1e3, "%.4g"))
        if i in delays:
            lead = arm_lead_ns(time, table["zc"], table["ar"], level, start, end, start + delays[i])
            figures.append(("arm_lead_ns", lead, "%.4g"))
    walk = walk_ps(delays, amplitudes, errors, args.threshold)
    if walk is not None:
        figures.append(("walk_ps", walk, "%.4g"))
    for name, value, fmt in figures:
        emit(name, value, fmt)
    return 0


def command_threshold(args):
    table = read_table(os.path.join(args.dir, "walk.dat"), ["time", "armout"])
    onsets, amplitudes, stop = read_stimulus(args.stimulus)
    errors, _ = count_errors(table["time"], table["armout"], onsets, amplitudes, stop, args.vdd / 2.0,
                             args.threshold, min_width=0.0)
    emit("errors", errors, "%d")
    return 0


def command_rate(args):
    table = read_table(os.path.join(args.dir, "rate.dat"), ["time", "out", "cf", "idd"])
    onsets, amplitudes, stop = read_stimulus(args.stimulus)
    time = table["time"]
    errors, _ = count_errors(time, table["out"], onsets, amplitudes, stop, args.vdd / 2.0, args.threshold)
    shift = baseline_shift_pct(time, table["cf"], onsets, 100e-9, 5)
    current = mean_current_ma(time, table["idd"], onsets[0], stop)
    emit("errors", errors, "%d")
    emit("cf_shift_pct", shift)
    emit("idd_ma", current)
    return 0


def largest_shift(delays):
    """the delay change, signed, of the pulse that moved furthest from the first one"""
    if 0 not in delays or len(delays) < 2:
        return None
    shifts = [delays[i] - delays[0] for i in sorted(delays) if i]
    return shifts[int(np.argmax(np.abs(shifts)))]


def command_train(args):
    table = read_table(os.path.join(args.dir, "rate_bgo.dat"), ["time", "out"])
    onsets, amplitudes, stop = read_stimulus(args.stimulus)
    time = table["time"]
    if time[-1] < stop - 1e-9:
        raise MeasureError("the run ends at %g ns, before the train" % (time[-1] * 1e9))
    errors, delays = count_errors(time, table["out"], onsets, amplitudes, stop, args.vdd / 2.0, args.threshold)
    shift = largest_shift(delays)
    emit("errors", errors, "%d")
    if shift is not None:
        emit("shift_ps", shift * 1e12)
    return 0


def command_loop(args):
    for path_name in ("cf", "arm"):
        runs = {}
        for run in ("v", "i"):
            table = read_table(os.path.join(args.dir, "loop_%s_%s.dat" % (path_name, run)),
                               ["frequency", "vre", "vim", "ire", "iim"])
            runs[run] = table
        freq = runs["v"]["frequency"]
        if not np.array_equal(freq, runs["i"]["frequency"]):
            raise MeasureError("the two runs of the %s loop differ in frequency" % path_name)
        gain = loop_gain_tian(runs["v"]["vre"] + 1j * runs["v"]["vim"], runs["v"]["ire"] + 1j * runs["v"]["iim"],
                              runs["i"]["vre"] + 1j * runs["i"]["vim"], runs["i"]["ire"] + 1j * runs["i"]["iim"])
        margin, crossover = phase_margin(freq, gain)
        emit("pm_%s_deg" % path_name, margin)
        emit("fc_%s_mhz" % path_name, crossover * 1e-6)
    return 0


def command_startup(args):
    table = read_table(os.path.join(args.dir, "startup.dat"), ["time", "vdd", "out", "cf", "armd", "q"])
    onsets, amplitudes, stop = read_stimulus(args.stimulus)
    if len(onsets) != 2:
        raise MeasureError("the start-up stimulus needs a test pulse and a reference pulse")
    time = table["time"]
    level = args.vdd / 2.0
    supply = crossings(time, table["vdd"], 0.9 * args.vdd, +1)
    if len(supply) == 0:
        raise MeasureError("the supply never reached 90 %")
    t90 = supply[0]
    quiet = (onsets[1] - 60e-9, onsets[1] - 5e-9)
    finals = [baseline(time, table[n], *quiet) for n in ("cf", "armd")] + [0.0, 0.0]
    signals = [table["cf"], table["armd"], table["out"], table["q"]]
    tolerances = [args.tolerance_mv * 1e-3, args.tolerance_mv * 1e-3, 0.1 * args.vdd, 0.1 * args.vdd]
    settle = settle_time(time, signals, tolerances, finals, t90, onsets[0])
    # an output while the supply comes up is part of settling, which requires out low
    errors, delays = count_errors(time, table["out"], onsets, amplitudes, stop, level, args.threshold,
                                  count_early=False)
    emit("errors", errors, "%d")
    if 0 in delays and 1 in delays:
        emit("first_delay_ns", delays[0] * 1e9)
        emit("reference_delay_ns", delays[1] * 1e9)
    timed = errors == 0 and abs(delays[0] - delays[1]) <= args.delay_tolerance_ps * 1e-12
    if settle is not None and timed:
        emit("settle_us", settle * 1e6)
    return 0


def arm_threshold_pct(sweep, ppd, ar, threshold, level):
    """effective arming threshold at the first-stage output against its nominal thp - thn, in %

    The input is swept with the loop held, so the step of the first-stage output from its restored
    baseline (zero input) to the trip point of ar is the threshold that a pulse must cross.
    """
    if threshold <= 0:
        raise MeasureError("nominal threshold is not positive")
    trip = trip_point(sweep, ar, level)
    step = float(np.interp(trip, sweep, ppd) - np.interp(0.0, sweep, ppd))
    return 100.0 * (step / threshold - 1.0)


def command_offset(args):
    figures = []
    for name in ("fast", "slow"):
        table = read_table(os.path.join(args.dir, "offset_%s.dat" % name), ["sweep", "cf", "zc", "ppd", "ar"])
        base_file = os.path.join(args.dir, "offset_base_%s.txt" % name)
        sweep = table["sweep"]
        if name == "fast":
            trip = trip_point(sweep, table["zc"], args.vdd / 2.0)
            cf_trip = float(np.interp(trip, sweep, table["cf"]))
            offset = (cf_trip - read_scalar(base_file, "cf_base")) * 1e3
        threshold = read_scalar(base_file, "threshold")
        figures.append(("arm_threshold_%s_pct" % name,
                        arm_threshold_pct(sweep, table["ppd"], table["ar"], threshold, args.vdd / 2.0)))
    for name, value in [("offset_mv", offset)] + figures:
        emit(name, value)
    return 0


def read_scalar(path, name):
    if not os.path.isfile(path):
        raise MeasureError("missing %s" % path)
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*%s\s*=\s*(\S+)" % re.escape(name), line)
            if match:
                value = float(match.group(1))
                if not math.isfinite(value):
                    raise MeasureError("%s is not finite in %s" % (name, path))
                return value
    raise MeasureError("%s not found in %s" % (name, path))


def command_jitter(args):
    table = read_table(os.path.join(args.dir, "slope.dat"), ["time", "ppd", "zc"])
    onsets, _, stop = read_stimulus(args.stimulus)
    noise = read_scalar(os.path.join(args.dir, "noise.txt"), "onoise_total")
    time, ppd = table["time"], table["ppd"]
    base = baseline(time, ppd, onsets[0] - 50e-9, onsets[0] - 1e-9)
    crossing = zero_crossing(time, ppd - base, onsets[0], min(stop, onsets[0] + 60e-9))
    span = 0.1e-9
    slope = (np.interp(crossing + span, time, ppd) - np.interp(crossing - span, time, ppd)) / (2 * span)
    if slope <= 0:
        raise MeasureError("slope at the crossing is not positive")
    names, data = read_ascii_raw(os.path.join(args.dir, "noise.raw"))
    total, devices = device_noise(names, data)
    found = math.sqrt(sum(v * v for _, v in devices))
    if abs(found - total) > 0.05 * total or abs(total - noise) > 0.05 * noise:
        raise MeasureError("device noise %.3g, spectrum %.3g and total %.3g V rms disagree" % (found, total, noise))
    shares = noise_shares(devices, args.blocks.split(","))
    emit("noise_uv", noise * 1e6)
    emit("slope_uv_per_ps", slope * 1e-6)
    emit("jitter_ps", noise / slope * 1e12)
    for block, share in shares.items():
        emit("share_%s_pct" % block, share)
    return 0


def range_changes(delays, onsets, switches):
    """largest delay spread among the pulses of each range, the range flipping at every switch

    None for a range with a pulse that gave no delay, which count_errors has already counted.
    """
    segment = np.searchsorted(np.asarray(switches), onsets, side="right")
    changes = []
    for parity in (0, 1):
        members = [i for i in range(len(onsets)) if segment[i] % 2 == parity]
        if len(members) < 2:
            raise MeasureError("each range needs two pulses to compare")
        if any(i not in delays for i in members):
            changes.append(None)
        else:
            values = [delays[i] for i in members]
            changes.append(max(values) - min(values))
    return changes


def command_mode(args):
    table = read_table(os.path.join(args.dir, "mode.dat"), ["time", "out"])
    onsets, amplitudes, stop = read_stimulus(args.stimulus)
    switches = sorted(float(x) * 1e-9 for x in args.switches_ns.split(","))
    level = args.vdd / 2.0
    errors, delays = count_errors(table["time"], table["out"], onsets, amplitudes, stop, level, args.threshold,
                                  cuts=switches)
    after = [min([t for t in onsets if t > switch] + [stop]) for switch in switches]
    at_switch = sum(1 for rise, _ in output_pulses(table["time"], table["out"], level)
                    if any(switch <= rise < end for switch, end in zip(switches, after)))
    changes = range_changes(delays, onsets, switches)
    errors += sum(1 for c in changes if c is not None and c > args.delay_tolerance_ps * 1e-12)
    emit("errors", errors, "%d")
    emit("switch_outputs", at_switch, "%d")
    for name, change in zip(("first", "second"), changes):
        if change is not None:
            emit("delay_change_%s_range_ps" % name, change * 1e12)
    return 0


def command_overload(args):
    table = read_table(os.path.join(args.dir, "overload.dat"), ["time", "out", "cf", "armd"])
    onsets, amplitudes, stop = read_stimulus(args.stimulus)
    time = table["time"]
    errors, delays = count_errors(time, table["out"], onsets, amplitudes, stop, args.vdd / 2.0, args.threshold)
    small = [i for i, a in enumerate(amplitudes) if a == amplitudes.min()]
    if len(small) != 2 or small[0] != 0 or small[1] != len(onsets) - 1:
        raise MeasureError("the overload stimulus needs the small pulse first and last")
    first, last = small
    emit("errors", errors, "%d")
    for name in ("cf", "armd"):
        before = [baseline(time, table[name], onsets[i] - 6e-9, onsets[i] - 1e-9) for i in (first, last)]
        emit("%s_base_shift_mv" % name, (before[1] - before[0]) * 1e3)
    if errors == 0 and first in delays and last in delays:
        emit("recovery_ps", abs(delays[last] - delays[first]) * 1e12)
    return 0


def command_noise(args):
    table = read_table(os.path.join(args.dir, "noise.dat"), ["time", "out", "ppd"])
    onsets, amplitudes, stop = read_stimulus(args.stimulus)
    time = table["time"]
    errors, _ = count_errors(time, table["out"], onsets, amplitudes, stop, args.vdd / 2.0, args.threshold)
    quiet = (time >= onsets[0] - 200e-9) & (time < onsets[0] - 1e-9)
    if np.count_nonzero(quiet) < 100:
        raise MeasureError("too few samples ahead of the first pulse for the noise level")
    level = table["ppd"][quiet]
    emit("errors", errors, "%d")
    emit("noise_pp_mv", float(np.std(level)) * 1e3)
    return 0


def command_settle(args):
    """the largest pulse of a walk run through each restorer: its lobes and settling"""
    table = read_table(os.path.join(args.dir, "walk.dat"), ["time", "cf", "armd"])
    onsets, amplitudes, stop = read_stimulus(args.stimulus)
    i = int(np.argmax(amplitudes))
    onset, end = windows(onsets, stop)[i]
    for name in ("cf", "armd"):
        found, last, settle = pulse_settling(table["time"], table[name], onset, end)
        emit("%s_lobes" % name, len(found), "%d")
        emit("%s_last_lobe_pct" % name, 100.0 * last)
        emit("%s_settle_ns" % name, settle * 1e9)
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "3.3")))
    parser.add_argument("--threshold", type=float, default=THRESHOLD_MV, help="pulses above this (mV) are due an output")
    sub = parser.add_subparsers(dest="command", required=True)
    for name in ("walk", "threshold", "rate", "train", "startup", "jitter", "overload", "noise", "mode", "settle"):
        p = sub.add_parser(name)
        p.add_argument("stimulus")
        if name == "startup":
            p.add_argument("--tolerance-mv", type=float, default=2.0)
            p.add_argument("--delay-tolerance-ps", type=float, default=100.0)
        if name == "mode":
            p.add_argument("--switches-ns", required=True, help="comma list of the times dsel changes")
            p.add_argument("--delay-tolerance-ps", type=float, default=100.0)
        if name == "jitter":
            p.add_argument("--blocks", default="xgm,xdelay,xblrcf,xcmpcf,xbias,xblrarm,xcmparm,xarm")
    sub.add_parser("loop")
    sub.add_parser("offset")
    args = parser.parse_args(argv)
    handler = {"walk": command_walk, "threshold": command_threshold, "rate": command_rate, "loop": command_loop, "startup": command_startup,
               "offset": command_offset, "train": command_train, "jitter": command_jitter, "mode": command_mode,
               "overload": command_overload, "noise": command_noise, "settle": command_settle}[args.command]
    try:
        return handler(args)
    except MeasureError as error:
        print("cfdmeas: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
