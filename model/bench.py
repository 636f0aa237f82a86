#!/usr/bin/env python3
"""Signoff command benches of the channel model: the model against the transistors, and a Poisson record.

Run by signoff once a corner with SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD set.
Each run characterises the cells afresh (model/characterise.py); nothing is read from another run.
"""
import argparse
import os
import sys
from pathlib import Path

# one thread of linear algebra: repeatable sums, and no cores taken from the other benches
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ[_name] = "1"

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import characterise  # noqa: E402
from characterise import ModelError, read_columns, run_deck  # noqa: E402
import cfdmeas  # noqa: E402
import pileupmeas  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
from characterise import MODULES  # noqa: E402
RANGES = {"fast": ("model_fast.pwl", 0, "20p", "100p"), "slow": ("model_slow.pwl", 1, "50p", "200p")}
# the model's decision is a near step, so its time steps are held short; at 200 ps its output time
# moved by up to 90 ps with the step history
MODEL_MAXSTEP = "20p"

CHANNEL = """{title}
{loads}.include {header}
{cells}.option method=gear reltol=1e-4 rshunt=1e12{options}
.include {stimulus}
xdut vdd 0 inp inn ibias ithr dsel out arm {subckt}
vdd vdd 0 {vdd}
vbsup bsup 0 {vdd}
iibias bsup ibias 20u
iithr bsup ithr 30u
vdseldrv dseldrv 0 {dsel}
rdsel dseldrv dsel 1k
.nodeset v(dsel)={dsel}
vcm cm 0 1.65
rsrc src inp 50
rcm cm inn 50
cout out 0 50f
carm arm 0 50f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
tran {step} {stop} 0 {maxstep}
{lets}
wrdata channel.dat out zc ar cf x armd
.endc
.end
"""

TRANSISTOR_PROBES = {"zc": "v(xdut.xcore.zc)", "ar": "v(xdut.xcore.ar)",
                     "cf": "v(xdut.xcore.cfp) - v(xdut.xcore.cfn)", "x": "v(xdut.cfpp) - v(xdut.cfpn)",
                     "armd": "v(xdut.xcore.armp) - v(xdut.xcore.armn)"}
MODEL_PROBES = {"zc": "v(xdut.zc)", "ar": "v(xdut.ar)", "cf": "v(xdut.s)", "x": "v(xdut.x)", "armd": "v(xdut.sa)"}


def osdi_lines():
    folder = ROOT / "build" / "model"
    paths = [folder / f"{name}.osdi" for name in MODULES]
    missing = [str(p) for p in paths if not p.is_file()]
    if missing:
        raise ModelError("the model is not compiled (make model): " + ", ".join(missing))
    return ".control\n" + "".join(f"pre_osdi {p}\n" for p in paths) + ".endc\n"


def channel_deck(kind, rng, header, netlist, params, vdd):
    stimulus, dsel, step, maxstep = RANGES[rng]
    if kind != "transistor":
        step, maxstep = "10p", MODEL_MAXSTEP
    probes = TRANSISTOR_PROBES if kind == "transistor" else MODEL_PROBES
    saves = {"out": "v(out)"} | probes
    nodes = sorted({n for expr in saves.values() for n in __import__("re").findall(r"v\([^)]+\)", expr)})
    lets = "\n".join(f"let {name} = {expr}" for name, expr in saves.items() if name != "out") + "\nlet out = v(out)"
    if kind == "transistor":
        cells = f".include {netlist}\n.include {ROOT}/spice/cfd_channel.spice\n"
        loads, subckt = "", "cfd_channel"
    else:
        cells = f".include {params}\n.include {ROOT}/model/cfd_channel_model.spice\n"
        loads, subckt = osdi_lines(), "cfd_channel_model"
    # the slow-range transient steps past the stimulus corners only with looser absolute tolerances
    options = "\n.option abstol=1e-11 vntol=1e-5 chgtol=1e-15" if rng == "slow" else ""
    return CHANNEL.format(title=f"model bench: {kind} channel, {rng} range", loads=loads, header=header,
                          cells=cells, options=options, stimulus=ROOT / "benches" / "stim" / stimulus,
                          subckt=subckt, vdd=f"{vdd:g}", dsel=f"{dsel * vdd:g}", saves=" ".join(nodes),
                          step=step, stop=f"{cfdmeas.read_stimulus(ROOT / 'benches' / 'stim' / stimulus)[2]:g}",
                          maxstep=maxstep, lets=lets)


def output_times(folder, stimulus, vdd):
    """time from each pulse's onset to the first output edge before the next onset, None where there is none"""
    table = cfdmeas.read_table(str(Path(folder) / "channel.dat"), ["time", "out"])
    onsets, amplitudes, stop = cfdmeas.read_stimulus(str(stimulus))
    rises = cfdmeas.crossings(table["time"], table["out"], vdd / 2, +1)
    delays = []
    for start, end in cfdmeas.windows(onsets, stop):
        inside = rises[(rises >= start) & (rises < end)]
        delays.append(float(inside[0] - start) if len(inside) else None)
    return delays, amplitudes, [end - start for start, end in cfdmeas.windows(onsets, stop)]


def largest_difference_ps(model, transistor, windows):
    """largest |model - transistor| of the output delays, pulse by pulse, in ps; a pulse timed on one side
    only counts as its whole window, one timed on neither as no difference"""
    if not (len(model) == len(transistor) == len(windows)) or not model:
        raise ModelError("model and transistors timed different sets of pulses")
    if all(m is None for m in model) and all(t is None for t in transistor):
        raise ModelError("neither the model nor the transistors gave an output")
    worst = 0.0
    for m, t, window in zip(model, transistor, windows):
        if m is None and t is None:
            continue
        worst = max(worst, window if m is None or t is None else abs(m - t))
    return worst * 1e12


def environment():
    values = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")}
    missing = [key for key, value in values.items() if not value]
    if missing:
        raise ModelError("run by signoff: " + ", ".join(missing) + " not set")
    return values["SIGNOFF_HEADER"], values["SIGNOFF_NETLIST"], Path(values["SIGNOFF_DIR"]), float(values["SIGNOFF_VDD"])


def characterised(header, netlist, folder, vdd):
    params = characterise.characterise(header, netlist, folder / "blocks", vdd)
    path = folder / "model_params.spice"
    characterise.write_params(params, path)
    return params, path


def command_compare(args):
    header, netlist, folder, vdd = environment()
    params, path = characterised(header, netlist, folder, vdd)
    for rng in RANGES:
        run_deck(folder / f"transistor_{rng}", "channel", channel_deck("transistor", rng, header, netlist, None, vdd))
    figures = []
    for rng in ("fast", "slow"):
        stimulus = ROOT / "benches" / "stim" / RANGES[rng][0]
        run_deck(folder / f"model_{rng}", "channel", channel_deck("model", rng, header, netlist, path, vdd))
        delays = {}
        for kind in ("model", "transistor"):
            delays[kind], amplitudes, windows = output_times(folder / f"{kind}_{rng}", stimulus, vdd)
        for amplitude, m, t in zip(amplitudes, delays["model"], delays["transistor"]):
            for kind, value in (("model", m), ("transistor", t)):
                if value is not None:
                    figures.append((f"{rng}_{round(amplitude * 1e3)}mv_{kind}_ns", value * 1e9))
        figures.append((f"zc_{rng}_ps", largest_difference_ps(delays["model"], delays["transistor"], windows)))
    for name in ("dly_tau_fast", "dly_tau_slow", "cmp_tau2"):
        figures.append((name + "_ns", params[name] * 1e9))
    figures += [("gm_fit_pct", 100 * params["gm_fit"]), ("cmp_fit_ps", params["cmp_fit_ps"]),
                ("cf_node_fit_pct", 100 * params["cf_fit"]),
                ("arm_node_fit_pct", 100 * params["arm_fit"])]
    # ac readings of the nodes and restorers beside the values fitted in the time domain
    for label in ("cf", "arm"):
        figures += [(f"{label}_rload_ohm", params[f"{label}_rload"]),
                    (f"{label}_rload_ac_ohm", params[f"ac_{label}_rload_fast"]),
                    (f"{label}_cnode_ff", params[f"{label}_cnode"] * 1e15),
                    (f"{label}_cnode_ac_ff", (params[f"ac_{label}_cnode_fast"] + params[f"ac_{label}_cback_fast"]) * 1e15),
                    (f"{label}_gint_ma_per_v_us", params[f"{label}_gint"] * 1e-3),
                    (f"{label}_gint_ac_ma_per_v_us", params[f"ac_{label}_gint_fast"] * 1e-3),
                    (f"{label}_tau_s_ns", params[f"{label}_tau_s1"] * 1e9),
                    (f"{label}_tau_s_ac_ns", params[f"ac_{label}_tau_s_fast"] * 1e9),
                    (f"{label}_ac_fit_pct", 100 * max(params[f"ac_{label}_node_err_{rng}"] for rng in ("fast", "slow")))]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


POISSON = characterise.MODEL_HEAD.replace("{title}", "model_poisson: seeded poisson lso record on the model channel") + """vdsel dsel 0 0
* each pulse is a 0.1 ns charge into a 40 ns rc and three 2.5 ns poles, as the stimulus
ipulse 0 hp pwl({steps})
chp hp 0 40p
rhp hp 0 1k
e1 b1 0 hp 0 1
r1 b1 p1 1k
c1 p1 0 2.5p
e2 b2 0 p1 0 1
r2 b2 p2 1k
c2 p2 0 2.5p
e3 b3 0 p2 0 1
r3 b3 shape 1k
c3 shape 0 2.5p
vcm cm 0 1.65
esrc src cm shape 0 1
rsrc src inp 50
rcm cm inn 50
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 50p {stop} 0 {maxstep}
linearize v(xdut.s) v(out)
let cf = v(xdut.s)
let out = v(out)
wrdata poisson.dat cf out
.endc
.end
"""

LSO_PEAK_GAIN = 0.76678
POISSON_RATE = 10e6
POISSON_PULSES = 1500
POISSON_FIRST = 1.5e-6


ISOLATED_MV = (100, 150, 220, 370)


def isolated_record():
    """onsets (s) and amplitudes (V) of isolated pulses of 100, 150, 220 and 370 mV, 300 ns apart from 200 ns"""
    return 200e-9 + 300e-9 * np.arange(len(ISOLATED_MV)), np.array(ISOLATED_MV) * 1e-3


def poisson_record(seed, count, fixed=None):
    """onsets (s) and amplitudes (V): the isolated pulses, then a Poisson train from 1.5 us, uniform over
    100 to 370 mV unless one amplitude is fixed"""
    rng = np.random.default_rng(seed)
    onsets = POISSON_FIRST + np.cumsum(rng.exponential(1 / POISSON_RATE, count))
    amplitudes = np.full(count, fixed) if fixed else rng.uniform(0.1, 0.37, count)
    isolated, levels = isolated_record()
    return np.concatenate((isolated, onsets)), np.concatenate((levels, amplitudes))


def charges(onsets, amplitudes, width=100e-12, capacitance=40e-12):
    """pwl points of a current that puts amplitude / peak gain on the 40 pF of the decay at each onset"""
    points = ["0 0"]
    for onset, amplitude in zip(onsets, amplitudes):
        current = amplitude / LSO_PEAK_GAIN * capacitance / width
        points += [f"{onset:.6e} 0", f"{onset + 1e-12:.6e} {current:.6e}", f"{onset + width:.6e} {current:.6e}",
                   f"{onset + width + 1e-12:.6e} 0"]
    return " ".join(points)


def baseline_sigma_pct(time, cf, isolated, train, skip=50):
    """standard deviation of the cf node at the onsets of the train's pulses (the first skip left out while
    the train builds up), as a share of the cf peak of the isolated pulse at onset isolated"""
    time, cf = np.asarray(time), np.asarray(cf)
    if len(train) < skip + 10:
        raise ModelError("poisson record: too few pulses")
    rest = float(np.interp(isolated - 10e-9, time, cf))
    window = (time > isolated) & (time < isolated + 100e-9)
    if not window.any():
        raise ModelError("poisson record: no samples on the isolated pulse")
    peak = float(np.max(cf[window])) - rest
    if peak <= 0:
        raise ModelError("poisson record: the isolated pulse has no positive cf lobe")
    samples = np.interp(train[skip:], time, cf)
    return 100 * float(np.std(samples)) / peak, peak


def isolated_walk_ps(time, out, onsets, amplitudes, stop, vdd):
    """peak-to-peak delay spread of isolated pulses, each of which must give exactly one output"""
    errors, delays = cfdmeas.count_errors(time, out, onsets, amplitudes, stop, vdd / 2, cfdmeas.THRESHOLD_MV)
    walk = cfdmeas.walk_ps(delays, amplitudes, errors, cfdmeas.THRESHOLD_MV)
    if walk is None:
        raise ModelError(f"isolated pulses: {errors} missed, extra or short outputs")
    return walk


def train_timing(time, out, onsets, amplitudes, vdd):
    """lost and mistimed shares and the rms error of the rest, as the transistor train is judged
    (benches/pileupmeas.py), against the isolated delays of the record's leading pulses"""
    count = len(ISOLATED_MV)
    level = vdd / 2
    errors, delays = cfdmeas.count_errors(time, out, onsets[:count], amplitudes[:count], onsets[count], level,
                                          cfdmeas.THRESHOLD_MV)
    if errors or len(delays) != count:
        raise ModelError("poisson record: the isolated pulses did not give one output each")
    curve = pileupmeas.isolated_curve(amplitudes[:count], [delays[i] for i in range(count)])
    train_onsets = onsets[count:]
    expected = train_onsets + curve(amplitudes[count:])
    rises = [r for r, _ in cfdmeas.output_pulses(time, out, level) if r >= train_onsets[0]]
    timing, extra = pileupmeas.train_errors(rises, train_onsets, expected)
    return pileupmeas.train_summary(timing), extra


def command_poisson(args):
    header, netlist, folder, vdd = environment()
    _, path = characterised(header, netlist, folder, vdd)
    figures = []
    count = len(ISOLATED_MV)
    # the record's isolated pulses again at the model's short steps: the model's own fast-range walk
    onsets, amplitudes = isolated_record()
    stop = onsets[-1] + 300e-9
    run = folder / "isolated"
    deck = POISSON.format(loads=osdi_lines(), header=header, params=path, root=ROOT, vdd=f"{vdd:g}",
                          steps=charges(onsets, amplitudes), stop=f"{stop:g}", maxstep=MODEL_MAXSTEP)
    run_deck(run, "poisson", deck)
    data = read_columns(run / "poisson.dat", 3)
    figures.append(("isolated_walk_ps", isolated_walk_ps(data[:, 0], data[:, 2], onsets, amplitudes, stop, vdd)))
    # the records run at 200 ps steps, as long records must; their isolated pulses time the train
    for label, fixed, seed in (("", None, 31), ("_fixed", 0.1, 32)):
        onsets, amplitudes = poisson_record(seed, POISSON_PULSES, fixed)
        run = folder / f"poisson{label}"
        deck = POISSON.format(loads=osdi_lines(), header=header, params=path, root=ROOT, vdd=f"{vdd:g}",
                              steps=charges(onsets, amplitudes), stop=f"{onsets[-1] + 300e-9:g}",
                              maxstep="200p")
        run_deck(run, "poisson", deck)
        data = read_columns(run / "poisson.dat", 3)
        sigma, peak = baseline_sigma_pct(data[:, 0], data[:, 1], onsets[0], onsets[count:])
        figures += [(f"sigma{label}_pct", sigma), (f"cf_peak{label}_mv", peak * 1e3)]
        if fixed is None:
            summary, extra = train_timing(data[:, 0], data[:, 2], onsets, amplitudes, vdd)
            figures += [("train_pulses", summary["pulses"]), ("train_lost_pct", summary["lost_pct"]),
                        ("train_mistimed_pct", summary["mistimed_pct"]), ("train_extra", extra)]
            if summary["rms"] is not None:
                figures.append(("train_rms_ps", summary["rms"] * 1e12))
    for name, value in figures:
        print(f"{name} = {value:.4g}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("command", choices=["compare", "poisson"])
    args = parser.parse_args(argv)
    try:
        return {"compare": command_compare, "poisson": command_poisson}[args.command](args)
    except ModelError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    except cfdmeas.MeasureError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
