#!/usr/bin/env python3
"""Curves of the datasheet from the runs that `make check` leaves under build/signoff/cfd/spec.

Each plot names the netlist it comes from in its title. A run that is missing or unreadable stops the
script with no plot written for it.
"""
import os
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "benches"))
import cfdmeas  # noqa: E402

VDD = {"tt": 3.3, "ss_hot": 3.0, "ss_cold": 3.0, "ff_cold": 3.6, "ss_hot_bcs": 3.0}
CORNERS = list(VDD)
SOURCE = "schematic cells, cfd_delay extracted"


def delays(run, stimulus, vdd):
    table = cfdmeas.read_table(os.path.join(run, "walk.dat"), ["time", "out"])
    onsets, amplitudes, stop = cfdmeas.read_stimulus(stimulus)
    _, found = cfdmeas.count_errors(table["time"], table["out"], onsets, amplitudes, stop, vdd / 2,
                                    cfdmeas.THRESHOLD_MV)
    keys = sorted(found)
    return np.array([amplitudes[i] * 1e3 for i in keys]), np.array([found[i] * 1e9 for i in keys])


def plot_delays(spec, root, output):
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2))
    for axis, bench in zip(axes, ("walk_fast", "walk_slow")):
        for corner in CORNERS:
            amplitude, delay = delays(os.path.join(spec, bench, corner),
                                      os.path.join(root, "benches", "stim", bench + ".pwl"), VDD[corner])
            axis.plot(amplitude, delay, "o-", label=corner, markersize=3)
        axis.set_title("%s range, %s" % ("fast" if bench == "walk_fast" else "slow", SOURCE), fontsize=8)
        axis.set_xlabel("pulse peak (mV)")
    axes[0].set_ylabel("onset to output (ns)")
    axes[1].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def plot_baseline(spec, root, output):
    table = cfdmeas.read_table(os.path.join(spec, "rate", "tt", "rate.dat"), ["time", "cf"])
    onsets, amplitudes, _ = cfdmeas.read_stimulus(os.path.join(root, "benches", "stim", "rate.pwl"))
    figure, axis = plt.subplots(figsize=(8, 2.6))
    axis.plot(table["time"] * 1e6, table["cf"] * 1e3, linewidth=0.7)
    for onset in onsets:
        axis.axvline(onset * 1e6, color="grey", linewidth=0.3)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("CF node (mV)")
    axis.set_title("10 Mc/s LSO train at tt, onsets marked, %s" % SOURCE, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def loop(run, name):
    v = np.loadtxt(os.path.join(run, "loop_%s_v.dat" % name), skiprows=1)
    i = np.loadtxt(os.path.join(run, "loop_%s_i.dat" % name), skiprows=1)
    gain = cfdmeas.loop_gain_tian(v[:, 1] + 1j * v[:, 2], v[:, 3] + 1j * v[:, 4], i[:, 1] + 1j * i[:, 2],
                                  i[:, 3] + 1j * i[:, 4])
    return v[:, 0], gain


def plot_loop(spec, output):
    figure, axes = plt.subplots(2, 1, sharex=True, figsize=(6, 4))
    for name, label in (("cf", "CF restorer"), ("arm", "arming restorer")):
        freq, gain = loop(os.path.join(spec, "restorer_loop", "tt"), name)
        axes[0].semilogx(freq, 20 * np.log10(np.abs(gain)), label=label)
        axes[1].semilogx(freq, np.degrees(np.unwrap(np.angle(gain))), label=label)
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].legend(fontsize=7)
    axes[0].set_title("Restorer loop gains at tt, %s" % SOURCE, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def plot_noise(spec, output):
    names, data = cfdmeas.read_ascii_raw(os.path.join(spec, "jitter", "tt", "noise.raw"))
    if "onoise_spectrum" not in names:
        raise SystemExit("noise.raw holds no onoise_spectrum")
    freq = data[:, names.index("frequency")]
    density = data[:, names.index("onoise_spectrum")]
    figure, axis = plt.subplots(figsize=(6, 2.8))
    axis.loglog(freq, density * 1e9)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("nV/sqrt(Hz)")
    axis.set_title("Noise at the CF comparator's first-stage output, tt, loop closed, %s" % SOURCE, fontsize=8)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def plot_model(spec, output):
    run = os.path.join(spec, "model", "tt")
    figure, axes = plt.subplots(1, 2, figsize=(8, 3))
    for axis, rng in zip(axes, ("fast", "slow")):
        for kind, style in (("transistor", "-"), ("model", "--")):
            table = cfdmeas.read_table(os.path.join(run, "%s_%s" % (kind, rng), "channel.dat"), ["time", "cf"])
            axis.plot(table["time"] * 1e9, table["cf"] * 1e3, style, label=kind, linewidth=0.8)
        axis.set_title("CF node, %s range, tt: model against transistors" % rng, fontsize=8)
        axis.set_xlabel("time (ns)")
    axes[0].set_ylabel("mV")
    axes[0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(spec, root, folder):
    plot_delays(spec, root, os.path.join(folder, "delay_corners.png"))
    plot_baseline(spec, root, os.path.join(folder, "baseline_rate.png"))
    plot_loop(spec, os.path.join(folder, "loop_gain.png"))
    plot_noise(spec, os.path.join(folder, "noise_density.png"))
    plot_model(spec, os.path.join(folder, "model_tt.png"))


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: plot_datasheet.py SPEC_FOLDER PROJECT_ROOT OUTPUT_FOLDER")
    main(*sys.argv[1:])
