#!/usr/bin/env python3
"""Shaped scintillator pulses written as ngspice PWL sources.

A pulse is an exponential decay of time constant tau_decay (40 ns LSO, 300 ns BGO) passed through
three real poles of time constant tau_pole (2.5 ns fast range, 5 ns slow range), scaled so that its
peak is the given amplitude. Pulses of a train add, so a 10 Mc/s train piles up as the detector does.
"""
import argparse
import shlex
import sys

import numpy as np

SHAPES = {
    "lso": {"tau_decay": 40e-9, "tau_pole": 2.5e-9},
    "bgo": {"tau_decay": 300e-9, "tau_pole": 5e-9},
}


def unit_pulse(t, tau_decay, tau_pole):
    """exp(-t/tau_decay) through (1/(1 + s tau_pole))^3, unit input amplitude, zero before t = 0"""
    a, b = 1.0 / tau_decay, 1.0 / tau_pole
    c = b - a
    t = np.asarray(t, dtype=float)
    tp = np.clip(t, 0.0, None)
    y = b**3 / c**3 * (np.exp(-a * tp) - np.exp(-b * tp) * (1.0 + c * tp + (c * tp) ** 2 / 2.0))
    return np.where(t > 0.0, y, 0.0)


def peak_time(tau_decay, tau_pole):
    grid = np.linspace(0.0, 10.0 * tau_pole + 2.0 * tau_decay, 200001)
    return grid[np.argmax(unit_pulse(grid, tau_decay, tau_pole))]


def pulse(t, amplitude, tau_decay, tau_pole):
    peak = unit_pulse(peak_time(tau_decay, tau_pole), tau_decay, tau_pole)
    return amplitude * unit_pulse(t, tau_decay, tau_pole) / peak


def sample_times(onsets, stop, tau_pole, tau_decay):
    # fine steps over each leading edge, growing steps along the tail
    fine = tau_pole / 25.0
    pieces = [np.array([0.0, stop])]
    for onset in onsets:
        edge = onset + np.arange(0.0, 12.0 * tau_pole, fine)
        tail = onset + 12.0 * tau_pole * np.geomspace(1.0, 1.0 + 8.0 * tau_decay / (12.0 * tau_pole), 120)
        pieces += [np.array([onset - fine]), edge, tail]
    times = np.unique(np.concatenate(pieces))
    return times[(times >= 0.0) & (times <= stop)]


def thinned(times, least):
    """times with every point closer than least to the one kept before it dropped"""
    kept = [times[0]]
    for t in times[1:]:
        if t - kept[-1] >= least:
            kept.append(t)
    if kept[-1] != times[-1]:
        kept[-1] = times[-1]
    return np.array(kept)


def train(onsets, amplitudes, shape, stop, least=0.0):
    tau_decay, tau_pole = SHAPES[shape]["tau_decay"], SHAPES[shape]["tau_pole"]
    times = sample_times(onsets, stop, tau_pole, tau_decay)
    if least > 0:
        times = thinned(times, least)
    values = np.zeros_like(times)
    for onset, amplitude in zip(onsets, amplitudes):
        values += pulse(times - onset, amplitude, tau_decay, tau_pole)
    return times, values


def dithered(nominal, seed, dither):
    # a seeded sub-nanosecond offset keeps the onsets off any fixed time grid
    rng = np.random.default_rng(seed)
    return nominal + rng.uniform(0.0, dither, len(nominal))


def poisson_train(count, rate, first, low, high, seed):
    """seeded Poisson onsets from first on, with amplitudes uniform over [low, high]

    Onsets are rounded to 0.1 ps and amplitudes to 10 uV, so that the header holds them exactly.
    """
    rng = np.random.default_rng(seed)
    gaps = rng.exponential(1.0 / rate, count - 1)
    onsets = np.round((first + np.concatenate([[0.0], np.cumsum(gaps)])) * 1e13) / 1e13
    amplitudes = np.round(rng.uniform(low, high, count) * 1e5) / 1e5
    return onsets, amplitudes


def write_pwl(handle, name, plus, minus, times, values, header):
    for line in header:
        handle.write("* %s\n" % line)
    handle.write("%s %s %s pwl(\n" % (name, plus, minus))

    # times keep 1 ps past 10 us too; a point that rounds onto the one before it is dropped
    digits = max(6, int(np.floor(np.log10(times[-1]))) + 12) if times[-1] > 0 else 6
    last = None
    for t, v in zip(times, values):
        stamp = "%.*e" % (digits, t)
        if stamp != last:
            handle.write("+ %s %.6e\n" % (stamp, v))
        last = stamp
    handle.write("+ )\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--shape", choices=sorted(SHAPES), required=True)
    parser.add_argument("--amplitudes-mv", required=True, help="comma list; repeats cyclically over the pulses")
    parser.add_argument("--count", type=int, help="number of pulses (default: one per amplitude)")
    parser.add_argument("--first-ns", type=float, default=500.0)
    parser.add_argument("--spacing-ns", type=float)
    parser.add_argument("--onsets-ns", help="comma list of onsets, in place of first and spacing")
    parser.add_argument("--stop-ns", type=float, help="end of the source (default: spacing after the last onset)")
    parser.add_argument("--poisson-mhz", type=float, help="append a Poisson train of --count pulses at this rate")
    parser.add_argument("--uniform-mv", help="low,high: amplitudes of the Poisson train, uniform between the two")
    parser.add_argument("--train-first-ns", type=float, help="first onset of the Poisson train")
    parser.add_argument("--train-count", type=int, help="pulses in the Poisson train")
    parser.add_argument("--min-step-ps", type=float, default=0.0,
                        help="drop sample points closer than this to the one before (dense trains)")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--dither-ns", type=float, default=0.5)
    parser.add_argument("--name", default="vpulse")
    parser.add_argument("--nodes", default="src cm")
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)

    levels = [float(x) for x in args.amplitudes_mv.split(",")]
    if args.onsets_ns:
        nominal = np.array([float(x) for x in args.onsets_ns.split(",")]) * 1e-9
        if args.spacing_ns or not args.stop_ns or np.any(np.diff(nominal) <= 0):
            parser.error("--onsets-ns needs rising onsets and --stop-ns, and no --spacing-ns")
        count = len(nominal)
    elif args.spacing_ns:
        count = args.count or len(levels)
        nominal = args.first_ns * 1e-9 + args.spacing_ns * 1e-9 * np.arange(count)
    else:
        parser.error("give --spacing-ns or --onsets-ns")
    if count < 1 or any(level < 0 for level in levels):
        parser.error("need at least one pulse and amplitudes of zero or more")
    amplitudes = np.array([levels[i % len(levels)] for i in range(count)]) * 1e-3
    onsets = dithered(nominal, args.seed, args.dither_ns * 1e-9)

    if args.poisson_mhz:
        if not (args.onsets_ns and args.uniform_mv and args.train_first_ns and args.train_count):
            parser.error("--poisson-mhz needs --onsets-ns, --uniform-mv, --train-first-ns and --train-count")
        low, high = (float(x) * 1e-3 for x in args.uniform_mv.split(","))
        if args.poisson_mhz <= 0 or args.train_count < 2 or not 0 <= low < high:
            parser.error("the Poisson train needs a positive rate, two pulses or more and 0 <= low < high")
        extra_onsets, extra_amplitudes = poisson_train(args.train_count, args.poisson_mhz * 1e6,
                                                       args.train_first_ns * 1e-9, low, high, args.seed)
        if extra_onsets[0] <= onsets[-1] or extra_onsets[-1] >= args.stop_ns * 1e-9:
            parser.error("the Poisson train must start after the listed onsets and end before --stop-ns")
        onsets = np.concatenate([onsets, extra_onsets])
        amplitudes = np.concatenate([amplitudes, extra_amplitudes])
    elif args.uniform_mv or args.train_first_ns or args.train_count:
        parser.error("--uniform-mv, --train-first-ns and --train-count belong to --poisson-mhz")
    stop = (args.stop_ns * 1e-9) if args.stop_ns else onsets[-1] + args.spacing_ns * 1e-9
    times, values = train(onsets, amplitudes, args.shape, stop, args.min_step_ps * 1e-12)

    plus, minus = args.nodes.split()
    command = "benches/stimulus.py " + shlex.join(sys.argv[1:] if argv is None else argv)
    header = [
        "generated by %s, do not edit" % command,
        "shape %s, tau_decay %g ns, tau_pole %g ns" % (args.shape, SHAPES[args.shape]["tau_decay"] * 1e9,
                                                        SHAPES[args.shape]["tau_pole"] * 1e9),
        "onsets_ns " + " ".join("%.4f" % (t * 1e9) for t in onsets),
        "amplitudes_mv " + " ".join("%.10g" % (a * 1e3) for a in amplitudes),
        "stop_ns %.4f" % (stop * 1e9),
    ]
    with open(args.output, "w") as handle:
        write_pwl(handle, args.name, plus, minus, times, values, header)


if __name__ == "__main__":
    main()
