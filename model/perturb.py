#!/usr/bin/env python3
"""Sensitivity of the model rows to the data that the characterisation fits.

Reads the block runs and the transistor channel runs that a model bench left at each corner, moves
the data of one group of block runs by a small relative amount, fits again, runs the model channel
and prints how far each model row moves. No transistor deck is run again.
"""
import argparse
import os
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench  # noqa: E402
import characterise  # noqa: E402

RUN_DECK = characterise.run_deck

# block runs by the parameters that they give
GROUPS = {
    "transconductor (gm, delay)": ("gm", "delay_dc", "delay_0_100", "delay_1_100"),
    "chain, large pulses (delay)": ("delay_0_370", "delay_1_370"),
    "comparator ac and trip points (cmp)": ("cmp_ac", "cmp_lin", "cmp_up", "cmp_down"),
    "comparator on node waveforms (cmp_node)": ("node_edge_",),
    "node and restorer, ac (node_ac)": ("z_", "y_"),
    "node and restorer, transient (node)": ("node_fast", "node_slow"),
    "restorer steps (blr)": ("blr_",),
}


def perturbed_reader(prefixes, share, seed):
    """read_columns that scales every column but the first of the files named by prefixes"""
    generator = np.random.default_rng(seed)
    original = characterise.read_columns

    def read(path, count=None):
        data = original(path, count)
        if any(Path(path).name.startswith(prefix) for prefix in prefixes):
            data = data.copy()
            data[:, 1:] *= 1 + share * generator.standard_normal(data[:, 1:].shape)
        return data
    return read


def saved_log(folder, name, text=None):
    path = Path(folder) / f"{name}.log"
    if not path.is_file():
        raise characterise.ModelError(f"no saved run {path}")
    return path.read_text()


def rows(run, params, vdd, out):
    """zc_fast_ps and zc_slow_ps of the model with params against the saved transistor runs"""
    out.mkdir(parents=True, exist_ok=True)
    path = out / "model_params.spice"
    characterise.write_params(params, path)
    figures = {}
    for rng in bench.RANGES:
        stimulus = bench.ROOT / "benches" / "stim" / bench.RANGES[rng][0]
        RUN_DECK(out / f"model_{rng}", "channel",
                              bench.channel_deck("model", rng, run / "header.spice", None, path, vdd))
        model, _, windows = bench.output_times(out / f"model_{rng}", stimulus, vdd)
        transistor, _, _ = bench.output_times(run / f"transistor_{rng}", stimulus, vdd)
        figures[rng] = bench.largest_difference_ps(model, transistor, windows)
    return figures


def remembered(fit):
    """fit with its answers kept by input, so that a group that leaves its data alone does not refit it"""
    answers = {}

    def call(time, x, delays, *rest):
        key = (np.asarray(x).tobytes(), np.asarray(delays).tobytes(), rest)
        if key not in answers:
            answers[key] = fit(time, x, delays, *rest)
        return answers[key]
    return call


def corner_table(run, vdd, shares, seed, scratch):
    characterise.cascade_fit = remembered(characterise.cascade_fit)
    characterise.run_deck = saved_log
    characterise.run_decks = lambda folder, decks: {name: saved_log(folder, name) for name in decks}
    original = characterise.read_columns
    try:
        base = characterise.characterise(run / "header.spice", None, run / "blocks", vdd)
        reference = rows(run, base, vdd, scratch / "base")
        lines = [("none", 0.0, reference["fast"], reference["slow"], 0.0, 0.0, "")]
        for index, (group, prefixes) in enumerate(GROUPS.items()):
            for share in shares:
                characterise.read_columns = perturbed_reader(prefixes, share, seed + index)
                params = characterise.characterise(run / "header.spice", None, run / "blocks", vdd)
                characterise.read_columns = original
                moved = rows(run, params, vdd, scratch / f"group{index}_{share:g}")
                changes = {name: abs(params[name] / base[name] - 1) for name in base
                           if base[name] != 0 and not name.startswith("ac_") and not name.endswith("_fit")}
                largest = max(changes, key=changes.get)
                lines.append((group, share, moved["fast"], moved["slow"], moved["fast"] - reference["fast"],
                              moved["slow"] - reference["slow"], f"{largest} {100 * changes[largest]:.2g} %"))
    finally:
        characterise.read_columns = original
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("runs", help="spec/model folder of a model bench run, one subfolder a corner")
    parser.add_argument("record", help="reStructuredText record to write")
    parser.add_argument("--source", required=True, help="the run named in the record")
    parser.add_argument("--shares", default="1e-9,1e-4", help="relative moves of the data, comma list")
    parser.add_argument("--seed", type=int, default=41)
    args = parser.parse_args(argv)
    shares = [float(v) for v in args.shares.split(",")]
    runs = Path(args.runs).resolve()
    corners = sorted(p for p in runs.iterdir() if (p / "blocks").is_dir())
    with open(bench.ROOT / "signoff" / "cfd.limits.toml", "rb") as handle:
        supplies = {c["name"]: float(c["vdd"]) for c in tomllib.load(handle)["corner"]}
    if not corners:
        print(f"perturb: no model runs under {runs}", file=sys.stderr)
        return 1
    text = ["Model sensitivity", "=================", "",
            f"Written by model/perturb.py from {args.source}. Each group of block runs has every value",
            "scaled by one plus the share times a seeded gaussian draw; the model is fitted again and its",
            "channel run against the same transistor runs. The rows are the model figures (ps); the last",
            "column names the fitted parameter that moved most.", ""]
    unknown = [corner.name for corner in corners if corner.name not in supplies]
    if unknown:
        print(f"perturb: {', '.join(unknown)} not corners of signoff/cfd.limits.toml", file=sys.stderr)
        return 1
    # one process a corner, each running its model decks in turn
    with ProcessPoolExecutor(max_workers=len(corners)) as pool:
        futures = {corner.name: pool.submit(corner_table, corner, supplies[corner.name], shares, args.seed,
                                            Path("build/perturb").resolve() / corner.name) for corner in corners}
        try:
            tables = {name: future.result() for name, future in futures.items()}
        except (characterise.ModelError, bench.cfdmeas.MeasureError) as error:
            print(f"perturb: {error}", file=sys.stderr)
            return 1
    for name, lines in tables.items():
        text += [name, "-" * len(name), "", ".. list-table::", "   :header-rows: 1", "",
                 "   * - Data moved", "     - Share", "     - model_fast", "     - model_slow",
                 "     - Fast moved", "     - Slow moved", "     - Largest parameter move"]
        for group, share, fast, slow, dfast, dslow, largest in lines:
            text += [f"   * - {group}", f"     - {share:g}", f"     - {fast:.1f}", f"     - {slow:.1f}",
                     f"     - {dfast:+.1f}", f"     - {dslow:+.1f}", f"     - {largest or '-'}"]
        text.append("")
        print(f"{name}: " + "; ".join(f"{g} {s:g}: {df:+.1f} {ds:+.1f}" for g, s, _, _, df, ds, _ in lines[1:]))
    Path(args.record).write_text("\n".join(text))
    return 0


if __name__ == "__main__":
    sys.exit(main())
