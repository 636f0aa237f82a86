#!/usr/bin/env python3
"""Pileup measurements of the Gibra channel: small pulses after large ones, and Poisson trains.

Each subcommand reads the run folder and prints figures as `name = value`, or ends with a non-zero
exit and no figure when an input is missing or garbled.
"""
import argparse
import os
import sys

import numpy as np

import cfdmeas
from cfdmeas import MeasureError

MISTIMED = 200e-12


def pair_roles(amplitudes):
    """reference, pairs (large, probe) and late references of a pair stimulus

    The first pulse is the isolated reference. Every later pulse of the reference's amplitude is a
    probe when the pulse before it is larger, and a late reference when it is not.
    """
    amplitudes = np.asarray(amplitudes)
    if len(amplitudes) < 3:
        raise MeasureError("a pair stimulus needs a reference and at least one pair")
    small = amplitudes[0]
    if np.any(amplitudes < small):
        raise MeasureError("the first pulse must be the smallest")
    pairs, late = [], []
    i = 1
    while i < len(amplitudes):
        if amplitudes[i] > small:
            if i + 1 >= len(amplitudes) or amplitudes[i + 1] != small:
                raise MeasureError("pulse %d of %g mV is not followed by a probe" % (i, amplitudes[i] * 1e3))
            pairs.append((i, i + 1))
            i += 2
        else:
            late.append(i)
            i += 1
    if not pairs:
        raise MeasureError("no pair in the stimulus")
    return 0, pairs, late


def outputs_in(rises, start, end):
    return [r for r in rises if start <= r < end]


def arm_peak(time, armd, start, end):
    """largest arming signal in [start, end); arming is asserted above zero"""
    inside = (time >= start) & (time < end)
    if not np.any(inside):
        raise MeasureError("no samples in the arming window")
    return float(np.max(armd[inside]))


def pair_figures(time, out, cf, armd, onsets, amplitudes, stop, level, threshold, arm_window=40e-9):
    """figures of a pair run: errors, the isolated delay, and per separation the shift, outputs, CF offset and arming peak"""
    reference, pairs, late = pair_roles(amplitudes)
    errors, delays = cfdmeas.count_errors(time, out, onsets, amplitudes, stop, level, threshold)
    rises = [r for r, _ in cfdmeas.output_pulses(time, out, level)]
    spans = cfdmeas.windows(onsets, stop)
    if reference not in delays:
        raise MeasureError("the isolated reference pulse did not give exactly one output")
    isolated = delays[reference]

    def cf_before(i):
        return cfdmeas.baseline(time, cf, onsets[i] - 6e-9, onsets[i] - 1e-9)

    def arm_after(i):
        return arm_peak(time, armd, onsets[i], min(onsets[i] + arm_window, spans[i][1])) * 1e3

    cf_reference = cf_before(reference)
    figures = [("errors", errors, "%d"), ("delay_isolated_ns", isolated * 1e9, "%.4f"),
               ("arm_peak_isolated_mv", arm_after(reference), "%.2f")]
    seen = set()
    for large, probe in sorted(pairs, key=lambda p: onsets[p[1]] - onsets[p[0]]):
        separation = int(round((onsets[probe] - onsets[large]) * 1e9))
        if separation in seen:
            raise MeasureError("two pairs at %d ns" % separation)
        seen.add(separation)
        figures.append(("outputs_%dns" % separation, len(outputs_in(rises, *spans[probe])), "%d"))
        figures.append(("large_outputs_%dns" % separation, len(outputs_in(rises, *spans[large])), "%d"))
        figures.append(("cf_before_%dns_mv" % separation, (cf_before(probe) - cf_reference) * 1e3, "%.3f"))
        figures.append(("arm_peak_%dns_mv" % separation, arm_after(probe), "%.2f"))
        if probe in delays:
            figures.append(("shift_%dns_ps" % separation, (delays[probe] - isolated) * 1e12, "%.1f"))
    for k, i in enumerate(late, 1):
        if i in delays:
            figures.append(("late_shift_%d_ps" % k, (delays[i] - isolated) * 1e12, "%.1f"))
    return figures


def isolated_curve(amplitudes, delays):
    """delay against amplitude from isolated pulses, linear between them, none outside their range"""
    order = np.argsort(amplitudes)
    levels, values = np.asarray(amplitudes)[order], np.asarray(delays)[order]
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise MeasureError("the isolated pulses need two or more distinct amplitudes")

    def curve(a):
        a = np.asarray(a, dtype=float)
        if np.any(a < levels[0] - 1e-9) or np.any(a > levels[-1] + 1e-9):
            raise MeasureError("train amplitudes reach outside the isolated pulses (%g to %g mV)"
                               % (levels[0] * 1e3, levels[-1] * 1e3))
        return np.interp(a, levels, values)
    return curve


def assign_edges(rises, expected):
    """index of the pulse whose expected edge lies nearest to each output rise"""
    expected = np.asarray(expected)
    if len(expected) == 0:
        raise MeasureError("no pulse to assign outputs to")
    return [int(np.argmin(np.abs(expected - r))) for r in rises]


def train_errors(rises, onsets, expected):
    """timing error of each pulse (None when lost) and the count of extra outputs

    Each output goes to the pulse with the nearest expected edge, and a pulse that gets more than
    one keeps the nearest, the others being extra.
    """
    owners = assign_edges(rises, expected)
    errors = [None] * len(onsets)
    extra = 0
    for rise, owner in zip(rises, owners):
        error = rise - expected[owner]
        if errors[owner] is None:
            errors[owner] = error
        else:
            extra += 1
            if abs(error) < abs(errors[owner]):
                errors[owner] = error
    return errors, extra


def train_summary(errors, limit=MISTIMED):
    """lost and mistimed shares (%) and the rms and mean error (s) of the pulses timed within the limit"""
    if not errors:
        raise MeasureError("no train pulses")
    count = len(errors)
    lost = sum(1 for e in errors if e is None)
    mistimed = sum(1 for e in errors if e is not None and abs(e) > limit)
    good = np.array([e for e in errors if e is not None and abs(e) <= limit])
    rms = float(np.sqrt(np.mean(good ** 2))) if len(good) else None
    mean = float(np.mean(good)) if len(good) else None
    return {"pulses": count, "lost": lost, "mistimed": mistimed, "lost_pct": 100.0 * lost / count,
            "mistimed_pct": 100.0 * mistimed / count, "rms": rms, "mean": mean}


def write_pulse_table(path, onsets, amplitudes, errors, expected, previous):
    gaps = np.diff(np.concatenate([[previous], onsets]))
    with open(path, "w") as handle:
        handle.write("onset_ns,amplitude_mv,gap_ns,expected_ns,error_ps\n")
        for onset, amplitude, error, edge, gap in zip(onsets, amplitudes, errors, expected, gaps * 1e9):
            handle.write("%.4f,%.2f,%.4f,%.4f,%s\n" % (onset * 1e9, amplitude * 1e3, gap, edge * 1e9,
                                                      "" if error is None else "%.1f" % (error * 1e12)))


def command_pairs(args):
    table = cfdmeas.read_table(os.path.join(args.dir, "pileup.dat"), ["time", "out", "cf", "armd"])
    onsets, amplitudes, stop = cfdmeas.read_stimulus(args.stimulus)
    figures = pair_figures(table["time"], table["out"], table["cf"], table["armd"], onsets, amplitudes, stop,
                           args.vdd / 2.0, args.threshold)
    for name, value, fmt in figures:
        cfdmeas.emit(name, value, fmt)
    return 0


def command_train(args):
    table = cfdmeas.read_table(os.path.join(args.dir, "pileup.dat"), ["time", "out"])
    onsets, amplitudes, stop = cfdmeas.read_stimulus(args.stimulus)
    count = args.references
    if count < 2 or count >= len(onsets):
        raise MeasureError("need two or more isolated pulses ahead of the train")
    time, out, level = table["time"], table["out"], args.vdd / 2.0

    # isolated pulses, each judged in its own window up to the train
    errors, delays = cfdmeas.count_errors(time, out, onsets[:count], amplitudes[:count], onsets[count], level,
                                          args.threshold)
    if errors or len(delays) != count:
        raise MeasureError("the isolated pulses did not give exactly one output each")
    curve = isolated_curve(amplitudes[:count], [delays[i] for i in range(count)])

    train_onsets, train_amplitudes = onsets[count:], amplitudes[count:]
    expected = train_onsets + curve(train_amplitudes)
    pulses = cfdmeas.output_pulses(time, out, level)
    rises = [r for r, _ in pulses if r >= train_onsets[0]]
    short = sum(1 for r, w in pulses if r >= train_onsets[0] and w < cfdmeas.MIN_WIDTH)
    timing, extra = train_errors(rises, train_onsets, expected)
    summary = train_summary(timing)
    if args.table:
        write_pulse_table(args.table if os.path.isabs(args.table) else os.path.join(args.dir, args.table),
                          train_onsets, train_amplitudes, timing, expected, onsets[count - 1])

    for i in range(count):
        cfdmeas.emit("delay_%dmv_ns" % round(amplitudes[i] * 1e3), delays[i] * 1e9, "%.4f")
    cfdmeas.emit("pulses", summary["pulses"], "%d")
    cfdmeas.emit("lost", summary["lost"], "%d")
    cfdmeas.emit("mistimed", summary["mistimed"], "%d")
    cfdmeas.emit("extra_outputs", extra, "%d")
    cfdmeas.emit("short_outputs", short, "%d")
    cfdmeas.emit("lost_pct", summary["lost_pct"], "%.2f")
    cfdmeas.emit("mistimed_pct", summary["mistimed_pct"], "%.2f")
    if summary["rms"] is not None:
        cfdmeas.emit("rms_ps", summary["rms"] * 1e12, "%.1f")
        cfdmeas.emit("mean_ps", summary["mean"] * 1e12, "%.1f")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "3.3")))
    parser.add_argument("--threshold", type=float, default=cfdmeas.THRESHOLD_MV)
    sub = parser.add_subparsers(dest="command", required=True)
    pairs = sub.add_parser("pairs")
    pairs.add_argument("stimulus")
    train = sub.add_parser("train")
    train.add_argument("stimulus")
    train.add_argument("--references", type=int, required=True, help="isolated pulses that lead the train")
    train.add_argument("--table", default="pulses.csv", help="per-pulse table, in the run folder unless absolute")
    args = parser.parse_args(argv)
    handler = {"pairs": command_pairs, "train": command_train}[args.command]
    try:
        return handler(args)
    except MeasureError as error:
        print("pileupmeas: %s" % error, file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
