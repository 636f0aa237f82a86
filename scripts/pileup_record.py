#!/usr/bin/env python3
"""Tables and plot of the pileup record, from the run folders that `make pileup` and `make pileup-train` leave.

usage: pileup_record.py pairs SPEC_DIR RECORD_RST PLOT_PNG RUN_LABEL
       pileup_record.py train SPEC_DIR RECORD_RST RUN_LABEL

SPEC_DIR holds pileup_fast/tt and pileup_slow/tt (pairs) or pileup_train/tt (train). The generated
text replaces what stands between the record's `.. begin NAME` and `.. end NAME` comments. A
missing folder or figure, or a garbled one, ends the script with a non-zero exit and the record
unchanged.
"""
import math
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

RANGES = (("pileup_fast", "fast range, LSO"), ("pileup_slow", "slow range, BGO"))


class RecordError(Exception):
    pass


def read_figures(folder, needed):
    path = os.path.join(folder, "post.log")
    if not os.path.isfile(path):
        raise RecordError("missing %s" % path)
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                raise RecordError("%s: %s is not a number" % (path, match.group(2)))
            if not math.isfinite(value):
                raise RecordError("%s: %s is not finite" % (path, match.group(1)))
            figures[match.group(1)] = value
    if needed not in figures:
        raise RecordError("%s holds no %s figure" % (path, needed))
    return figures


def run_minutes(folder, data):
    """wall time of the simulation, from the deck's writing to the data's"""
    start, end = (os.path.getmtime(os.path.join(folder, name)) for name in ("run.sp", data))
    if end < start:
        raise RecordError("%s is older than its deck" % os.path.join(folder, data))
    return (end - start) / 60.0


def pair_rows(figures):
    """(separation ns, outputs, shift ps or None, cf offset mV, arming peak mV) in rising separation"""
    separations = sorted(int(m.group(1)) for m in (re.match(r"outputs_(\d+)ns$", n) for n in figures) if m)
    if not separations:
        raise RecordError("no pair figures")
    rows = []
    for separation in separations:
        try:
            outputs = int(figures["outputs_%dns" % separation])
            cf = figures["cf_before_%dns_mv" % separation]
            arm = figures["arm_peak_%dns_mv" % separation]
        except KeyError as error:
            raise RecordError("figure %s is missing" % error)
        shift = figures.get("shift_%dns_ps" % separation)
        if (shift is None) != (outputs != 1):
            raise RecordError("the shift at %d ns does not match its output count" % separation)
        rows.append((separation, outputs, shift, cf, arm))
    return rows


def replaced(path, name, lines):
    """the record's text with the block NAME replaced by lines"""
    with open(path) as handle:
        text = handle.read()
    begin, end = ".. begin %s\n" % name, ".. end %s\n" % name
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RecordError("%s needs exactly one '.. begin %s' and one '.. end %s'" % (path, name, name))
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return head + begin + "\n" + "\n".join(lines) + "\n\n" + end + tail


def write(path, text):
    with open(path, "w") as handle:
        handle.write(text)


def cell(value, spec):
    return "-" if value is None else spec % value


def pairs(spec_dir, record, plot, label):
    runs = {}
    for bench, _ in RANGES:
        folder = os.path.join(spec_dir, bench, "tt")
        figures = read_figures(folder, "delay_isolated_ns")
        runs[bench] = (figures, pair_rows(figures), run_minutes(folder, "pileup.dat"))
    separations = [r[0] for r in runs["pileup_fast"][1]]
    if separations != [r[0] for r in runs["pileup_slow"][1]]:
        raise RecordError("the two ranges were run at different separations")

    lines = ["Run: %s, at tt (3.3 V, 27 C). Simulated in %.0f min (fast) and %.0f min (slow) of one core each." % (
        label, runs["pileup_fast"][2], runs["pileup_slow"][2]), ""]
    for bench, name in RANGES:
        figures, rows, _ = runs[bench]
        if "arm_peak_isolated_mv" not in figures:
            raise RecordError("%s has no arming peak of the isolated pulse" % bench)
        title = name[0].upper() + name[1:]
        lines += [title, "~" * len(title), "",
                  "Isolated 100 mV pulse: delay %.3f ns, arming peak %.1f mV. The last isolated pulse, one gap after "
                  "the last pair, is shifted by %s." % (figures["delay_isolated_ns"], figures["arm_peak_isolated_mv"],
                                                        cell(figures.get("late_shift_1_ps"), "%+.1f ps")), "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Separation (ns)", "     - Shift (ps)", "     - Outputs", "     - CF offset (mV)",
                  "     - Arming peak (mV)"]
        for separation, outputs, shift, cf, arm in rows:
            lines += ["   * - %d" % separation, "     - %s" % cell(shift, "%+.1f"), "     - %d" % outputs,
                      "     - %+.2f" % cf, "     - %+.1f" % arm]
        lines.append("")
    text = replaced(record, "pairs", lines)

    figure, axis = plt.subplots(figsize=(5.5, 3.2))
    for (bench, name), marker in zip(RANGES, ("o-", "s-")):
        timed = [(s, shift) for s, _, shift, _, _ in runs[bench][1] if shift is not None]
        lost = [s for s, _, shift, _, _ in runs[bench][1] if shift is None]
        if timed:
            axis.plot(*zip(*timed), marker, label=name, markersize=4)
        if lost:
            axis.plot(lost, [0.0] * len(lost), "x", color=axis.lines[-1].get_color() if timed else "k",
                      label="%s, no single output" % name.split(",")[0])
    axis.axhline(0.0, color="0.5", linewidth=0.5)
    axis.set_xscale("log")
    axis.set_xticks(separations)
    axis.set_xticklabels([str(s) for s in separations])
    axis.set_yscale("symlog", linthresh=100.0)
    axis.set_xlabel("time since a 370 mV pulse (ns)")
    axis.set_ylabel("delay shift at 100 mV (ps)")
    axis.set_title("pileup at tt, extracted cfd_delay, other cells schematic", fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(plot, dpi=80)
    write(record, text)


GAP_BINS_NS = (0.0, 20.0, 50.0, 100.0, 200.0, math.inf)


def pulse_gaps(path, count):
    """longest time from the pulse before over the lost and over the mistimed pulses, and the count of
    timed, mistimed and lost pulses in each bin of that time"""
    if not os.path.isfile(path):
        raise RecordError("missing %s" % path)
    with open(path) as handle:
        if handle.readline().strip() != "onset_ns,amplitude_mv,gap_ns,expected_ns,error_ps":
            raise RecordError("%s has another header" % path)
        rows = [line.rstrip("\n").split(",") for line in handle if line.strip()]
    if len(rows) != count or any(len(r) != 5 for r in rows):
        raise RecordError("%s holds %d rows for %d pulses" % (path, len(rows), count))
    lost, mistimed = [], []
    bins = [[0, 0, 0] for _ in GAP_BINS_NS[1:]]
    try:
        for _, _, gap, _, error in rows:
            gap = float(gap)
            kind = 2 if error == "" else (1 if abs(float(error)) > 200.0 else 0)
            (lost if kind == 2 else mistimed if kind == 1 else []).append(gap)
            bins[next(k for k in range(len(bins)) if gap < GAP_BINS_NS[k + 1])][kind] += 1
    except (ValueError, StopIteration):
        raise RecordError("%s holds a garbled row" % path)
    return {"lost": max(lost) if lost else None, "mistimed": max(mistimed) if mistimed else None, "bins": bins}


def train(spec_dir, record, label):
    folder = os.path.join(spec_dir, "pileup_train", "tt")
    figures = read_figures(folder, "pulses")
    needed = ["pulses", "lost", "mistimed", "extra_outputs", "short_outputs", "lost_pct", "mistimed_pct"]
    missing = [n for n in needed + ["delay_%dmv_ns" % a for a in (100, 150, 220, 370)] if n not in figures]
    if missing:
        raise RecordError("%s lacks %s" % (folder, ", ".join(missing)))
    minutes = run_minutes(folder, "pileup.dat")
    gaps = pulse_gaps(os.path.join(folder, "pulses.csv"), int(figures["pulses"]))
    lines = ["Run: %s, at tt (3.3 V, 27 C). Simulated in %.0f min of one core." % (label, minutes), "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Figure", "     - Value"]
    rows = [("Pulses in the train", "%d" % figures["pulses"]),
            ("Lost (no output)", "%d (%.1f %%)" % (figures["lost"], figures["lost_pct"])),
            ("Mistimed (more than 200 ps from the isolated delay)",
             "%d (%.1f %%)" % (figures["mistimed"], figures["mistimed_pct"])),
            ("RMS timing error of the rest", cell(figures.get("rms_ps"), "%.1f ps")),
            ("Mean timing error of the rest", cell(figures.get("mean_ps"), "%+.1f ps")),
            ("Longest gap before a lost pulse", cell(gaps["lost"], "%.1f ns")),
            ("Longest gap before a mistimed pulse", cell(gaps["mistimed"], "%.1f ns")),
            ("Extra outputs", "%d" % figures["extra_outputs"]),
            ("Outputs shorter than 5 ns", "%d" % figures["short_outputs"]),
            ("Isolated delay at 100, 150, 220 and 370 mV",
             "%s ns" % ", ".join("%.3f" % figures["delay_%dmv_ns" % a] for a in (100, 150, 220, 370)))]
    for name, value in rows:
        lines += ["   * - %s" % name, "     - %s" % value]
    lines += ["", "The same pulses by the time since the pulse before them:", "",
              ".. list-table::", "   :header-rows: 1", "",
              "   * - Time since the pulse before (ns)", "     - Pulses", "     - Timed within 200 ps",
              "     - Mistimed", "     - Lost"]
    for k, (timed, late, gone) in enumerate(gaps["bins"]):
        low, high = GAP_BINS_NS[k], GAP_BINS_NS[k + 1]
        span = "%g and over" % low if math.isinf(high) else "%g to %g" % (low, high)
        lines += ["   * - %s" % span, "     - %d" % (timed + late + gone), "     - %d" % timed, "     - %d" % late,
                  "     - %d" % gone]
    write(record, replaced(record, "train", lines))


def main(argv):
    try:
        if len(argv) == 6 and argv[1] == "pairs":
            pairs(*argv[2:])
        elif len(argv) == 5 and argv[1] == "train":
            train(*argv[2:])
        else:
            print(__doc__.strip().splitlines()[2], file=sys.stderr)
            return 2
    except (RecordError, OSError) as error:
        print("pileup_record: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
