#!/usr/bin/env python3
"""Offset at the comparator input from each transistor's threshold mismatch, one device at a time.

usage: offset_sensitivity.py CELLS_SPICE CHANNEL_SPICE OUTPUT_RST RUN_LABEL [--hold NODE ...]
                             [--force NODE=VOLTS ...] [--jobs N]

CELLS_SPICE holds the leaf subcircuits (a signoff run's cells.spice); CHANNEL_SPICE holds cfd_core and
cfd_channel. Each MOS device of the CF restorer (xblrcf) and the CF comparator (xcmpcf) gets a source in
series with its gate, which shifts its threshold exactly at DC. With every loop closed, and the nodes
named by --hold held at their operating point, each source in turn is set to a quarter of the kit's
one-sigma threshold mismatch for that device (the nodes named by --force are held at their voltages
throughout), and the move of v(ea) - v(eb) of the CF comparator over
the gain from the comparator input to ea - eb is the device's share of the offset (scaled to one sigma).
The table lists the devices by size of share, with the root-sum-square of each block.
"""
import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

# the kit's one-sigma threshold mismatch, V um, over sqrt(W L m) (sg13g2_moshv_mismatch.lib)
AVT = {"sg13_hv_nmos": 0.007, "sg13_hv_pmos": 0.0045}
CELLS = {"cfd_blr": "xblrcf", "cfd_cmp": "xcmpcf"}
FRACTION = 0.25
HEADER = """* nominal models at tt
.lib {models}/cornerMOShv.lib mos_tt
.lib {models}/cornerMOSlv.lib mos_tt
.lib {models}/cornerRES.lib res_typ
.lib {models}/cornerCAP.lib cap_typ
.lib {models}/cornerHBT.lib hbt_typ
.lib {models}/cornerDIO.lib dio_tt
.option method=gear reltol=1e-4 rshunt=1e10 itl1=1000
.temp 27
.param vdd=3.3
"""
BENCH = """xdut vdd 0 inp inn ibias ithr dsel out arm cfd_channel
vdd vdd 0 3.3
vbias bsup 0 3.3
iibias bsup ibias 20u
iithr bsup ithr 30u
vdsel dsel 0 0
vcm cm 0 1.65
vdiff src cm dc 0
rsrc src inp 50
rcm cm inn 50
cout out 0 50f
carm arm 0 50f
"""
EA = "v(xdut.xcore.xcmpcf.ea) - v(xdut.xcore.xcmpcf.eb)"


class SensitivityError(Exception):
    pass


def parse_value(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([munpf]?)", text)
    if not match:
        raise SensitivityError("can't read the value %s" % text)
    return float(match.group(1)) * {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]


def sigma_v(model, params):
    """one-sigma threshold mismatch of a device, V"""
    area = parse_value(params["w"]) * parse_value(params["l"]) * float(params.get("m", "1")) * 1e12
    return AVT[model] / math.sqrt(area)


def with_gate_sources(text):
    """the netlist with a source in series with each gate of the chosen cells, and those sources
    as (instance path, device, model, sigma)"""
    lines, devices, cell = [], [], None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == [".subckt"]:
            cell = words[1]
        elif words[:1] == [".ends"]:
            cell = None
        elif cell in CELLS and words and words[0][0] in "xX" and len(words) > 5 and words[5] in AVT:
            name, drain, gate, source, bulk, model = words[:6]
            params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
            shifted = "%s__%s" % (gate, name)
            lines.append(" ".join([name, drain, shifted, source, bulk, model] + words[6:]))
            lines.append("vsens_%s %s %s dc 0" % (name.lower(), gate, shifted))
            devices.append((CELLS[cell], name, model, sigma_v(model, params)))
            continue
        lines.append(line)
    if not devices:
        raise SensitivityError("no devices of %s found" % ", ".join(CELLS))
    return "\n".join(lines) + "\n", devices


def holds(nodes, forced):
    text = "".join("vhold%d hold%d 0 0\nrhold%d hold%d %s 1e12\n" % (i, i, i, i, n) for i, n in enumerate(nodes))
    for i, (node, volts) in enumerate(forced):
        text += "vforce%d force%d 0 %s\nrforce%d force%d %s 1\n" % (i, i, volts, i, i, node)
    return text


def hold_commands(nodes):
    text = "op\n"
    for i, node in enumerate(nodes):
        text += "let h%d = v(%s)\nalter vhold%d dc = $&h%d\nalter rhold%d resistance = 1\n" % (i, node, i, i, i)
    return text


def deck(models, cells, channel, nodes, devices, gain, forced=()):
    control = ".control\nset num_threads=1\n" + hold_commands(nodes)
    control += "op\nlet eabase = %s\necho \"base $&eabase\"\n" % EA
    if gain:
        # the restorer integrator held, so that a small input reaches the comparator
        control += ("let vi = v(xdut.xcore.xblrcf.vint)\nalter vint dc = $&vi\nalter rint resistance = 1\n"
                    "op\nlet cfzero = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)\nlet eazero = %s\n"
                    "set cfzero = $&cfzero\nset eazero = $&eazero\n"
                    "alter vdiff dc = 0.2m\nop\nlet cfstep = v(xdut.xcore.cfp) - v(xdut.xcore.cfn)\nlet eastep = %s\n"
                    "let gainea = (eastep - $eazero) / (cfstep - $cfzero)\necho \"gain $&gainea\"\n"
                    "alter vdiff dc = 0\nalter rint resistance = 1e12\n" % (EA, EA))
    for path, name, _, sigma in devices:
        source = "v.xdut.xcore.%s.vsens_%s" % (path, name.lower())
        control += ("alter %s dc = %.6e\nop\nlet eadevice = %s\necho \"device %s.%s $&eadevice\"\nalter %s dc = 0\n"
                    % (source, FRACTION * sigma, EA, path, name, source))
    extra = "vint vintset 0 0\nrint vintset xdut.xcore.xblrcf.vint 1e12\n" if gain else ""
    return ("offset sensitivity\n" + HEADER.format(models=models) + ".include %s\n.include %s\n" % (cells, channel)
            + BENCH + holds(nodes, forced) + extra + control + ".endc\n.end\n")


def run(folder, text, name):
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, env=env)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"(base|gain|device (\S+)) (\S+)$", line.strip())
        if match:
            values[match.group(2) or match.group(1)] = float(match.group(3))
    if result.returncode != 0 or "base" not in values:
        raise SensitivityError("%s failed:\n%s" % (name, (result.stdout + result.stderr)[-2000:]))
    return values


def shares(devices, chunks_values, gain):
    """(path, device, model, sigma V, share V at the comparator input) from the runs' readings"""
    rows = []
    for values in chunks_values:
        base = values["base"]
        for key, value in values.items():
            if key.startswith("x"):
                path, name = key.split(".", 1)
                sigma = next(s for p, n, _, s in devices if p == path and n == name)
                model = next(m for p, n, m, _ in devices if p == path and n == name)
                rows.append((path, name, model, sigma, (value - base) / FRACTION / gain))
    if len(rows) != len(devices):
        raise SensitivityError("%d of %d devices were read" % (len(rows), len(devices)))
    return sorted(rows, key=lambda row: -abs(row[4]))


def table(rows, label, gain):
    lines = ["Offset sensitivity", "==================", "",
             "Generated by scripts/offset_sensitivity.py, do not edit. Each transistor of the CF restorer and the"
             " CF comparator in turn has its threshold moved by a quarter of the kit's one-sigma mismatch, and the"
             " offset that it leaves at the comparator input is scaled to one sigma, with every loop closed and"
             " the offset nulls held. Width and length mismatch and the resistors are not included.", "",
             "Run: %s. Gain from the comparator input to ea - eb: %.1f." % (label, gain), "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Device", "     - One-sigma threshold mismatch (mV)", "     - Offset at the comparator input (mV)"]
    for path, name, _, sigma, share in rows:
        lines += ["   * - %s.%s" % (path, name), "     - %.2f" % (sigma * 1e3), "     - %+.3f" % (share * 1e3)]
    lines.append("")
    for path in CELLS.values():
        total = math.sqrt(sum(r[4] ** 2 for r in rows if r[0] == path))
        lines.append("Root-sum-square of %s: %.2f mV." % (path, total * 1e3))
    total = math.sqrt(sum(r[4] ** 2 for r in rows))
    lines.append("Root-sum-square of both: %.2f mV." % (total * 1e3))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("cells")
    parser.add_argument("channel")
    parser.add_argument("output")
    parser.add_argument("label")
    parser.add_argument("--hold", action="append", default=[], help="node held at its operating point")
    parser.add_argument("--force", action="append", default=[], help="NODE=VOLTS held throughout")
    parser.add_argument("--jobs", type=int, default=4)
    args = parser.parse_args(argv)
    models = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech", "ngspice", "models")
    try:
        forced = [tuple(item.split("=", 1)) for item in args.force]
        if any(len(item) != 2 for item in forced):
            raise SensitivityError("--force takes NODE=VOLTS")
        with open(args.cells) as handle:
            text, devices = with_gate_sources(handle.read())
        with tempfile.TemporaryDirectory() as folder:
            spiceinit = os.path.join(models, "..", ".spiceinit")
            if os.path.isfile(spiceinit):
                with open(spiceinit) as src, open(os.path.join(folder, ".spiceinit"), "w") as dst:
                    dst.write(src.read())
            cells = os.path.join(folder, "cells.spice")
            with open(cells, "w") as handle:
                handle.write(text)
            channel = os.path.abspath(args.channel)
            chunks = [devices[i::args.jobs] for i in range(args.jobs)]
            with ThreadPoolExecutor(args.jobs) as pool:
                futures = [pool.submit(run, folder, deck(models, cells, channel, args.hold, chunk, i == 0, forced),
                                       "chunk%d" % i)
                           for i, chunk in enumerate(chunks)]
                readings = [f.result() for f in futures]
        gain = readings[0]["gain"]
        if not math.isfinite(gain) or gain <= 1:
            raise SensitivityError("the gain to ea - eb reads %g" % gain)
        rows = shares(devices, readings, gain)
    except (SensitivityError, OSError, KeyError, ValueError) as error:
        print("offset_sensitivity: %s" % error, file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(table(rows, args.label, gain))
    return 0


if __name__ == "__main__":
    sys.exit(main())
