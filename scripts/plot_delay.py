#!/usr/bin/env python3
"""Output delay against pulse amplitude in both ranges, from two walk runs."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import cfdmeas  # noqa: E402


def delays(data, stimulus):
    table = cfdmeas.read_table(data, ["time", "out"])
    onsets, amplitudes, stop = cfdmeas.read_stimulus(stimulus)
    _, found = cfdmeas.count_errors(table["time"], table["out"], onsets, amplitudes, stop, 1.65,
                                    cfdmeas.THRESHOLD_MV)
    return [(amplitudes[i] * 1e3, d * 1e9) for i, d in sorted(found.items())]


def main(fast, fast_stimulus, slow, slow_stimulus, output):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    for axis, (data, stimulus, label) in zip(axes, ((fast, fast_stimulus, "fast range, LSO"),
                                                    (slow, slow_stimulus, "slow range, BGO"))):
        points = delays(data, stimulus)
        if points:
            amplitude, delay = zip(*points)
            axis.plot(amplitude, [(d - delay[0]) * 1e3 for d in delay], "o-")
            axis.set_title("%s, tt, schematic (%.2f ns at %g mV)" % (label, delay[0], amplitude[0]), fontsize=9)
        else:
            axis.set_title("%s: no output" % label, fontsize=9)
        axis.set_xscale("log")
        axis.set_xlabel("pulse amplitude (mV)")
        axis.set_ylabel("delay change (ps)")
        axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 6:
        raise SystemExit("usage: plot_delay.py FAST_DAT FAST_PWL SLOW_DAT SLOW_PWL OUTPUT_PNG")
    main(*sys.argv[1:])
