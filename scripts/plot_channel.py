#!/usr/bin/env python3
"""CF, arming and output of the channel for the 100 mV and 370 mV pulses of a walk run."""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import cfdmeas  # noqa: E402


def main(data, stimulus, output):
    table = cfdmeas.read_table(data, ["time", "out", "ar", "cf", "armd"])
    onsets, amplitudes, _ = cfdmeas.read_stimulus(stimulus)
    figure, axes = plt.subplots(3, 2, sharex=True, figsize=(8, 5.5))
    for column, level in enumerate((0.1, 0.37)):
        matches = [i for i, a in enumerate(amplitudes) if abs(a - level) < 1e-6]
        if not matches:
            raise SystemExit("no %g V pulse in %s" % (level, stimulus))
        onset = onsets[matches[0]]
        window = (table["time"] >= onset - 5e-9) & (table["time"] < onset + 60e-9)
        t = (table["time"][window] - onset) * 1e9
        axes[0, column].plot(t, table["cf"][window] * 1e3)
        axes[0, column].axhline(0.0, color="grey", linewidth=0.5)
        axes[1, column].plot(t, table["armd"][window] * 1e3)
        axes[2, column].plot(t, table["out"][window], label="out")
        axes[2, column].plot(t, table["ar"][window], "--", label="arming comparator")
        axes[0, column].set_title("%d mV LSO pulse, tt, schematic" % round(level * 1e3))
        axes[2, column].set_xlabel("time after onset (ns)")
    axes[0, 0].set_ylabel("CF (mV)")
    axes[1, 0].set_ylabel("arming node (mV)")
    axes[2, 0].set_ylabel("logic (V)")
    axes[2, 1].legend(loc="upper right", fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_channel.py WALK_DAT STIMULUS_PWL OUTPUT_PNG")
    main(*sys.argv[1:])
