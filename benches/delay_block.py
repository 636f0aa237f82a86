#!/usr/bin/env python3
"""cfd_delay alone: chain delay in each range, the 2 D(i) - i subtraction and the headroom of the stack.

The filter's transistors are found in $SIGNOFF_NETLIST by the nets they join, because a schematic and an
extracted netlist name and split devices differently; their probes are then filled into benches/delay_block.sp.
A failed run or a missing probe exits non-zero with no figure.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = "cfd_delay"
STAGE_NETS = {"p": ["dp", "s2p", "s3p", "s4p", "s5p", "cfp"], "n": ["dn", "s2n", "s3n", "s4n", "s5n", "cfn"]}


def fail(message):
    print("delay_block: " + message, file=sys.stderr)
    sys.exit(1)


def devices(netlist):
    """(name, d, g, s, b, model) of every hv MOS in the subcircuit CELL"""
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    body = re.search(rf"(?ims)^\.subckt\s+{CELL}\b(.*?)^\.ends", text)
    if not body:
        fail(f"no .subckt {CELL} in {netlist}")
    found = []
    for line in body.group(1).splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][0] in "xX" and words[5].lower() in ("sg13_hv_nmos", "sg13_hv_pmos"):
            found.append((words[0].lower(), *[w.lower() for w in words[1:5]], words[5].lower()))
    return found


def classify(found):
    """probe groups: stack (sink, stages, returns), level sources, slow-range switches"""
    stack, levels, switches = [], [], []
    chain = {net: side for side, nets in STAGE_NETS.items() for net in nets}
    for name, d, g, s, b, model in found:
        # an extracted netlist may give drain and source either way round
        ends = {d, s}
        if model.endswith("nmos") and re.fullmatch(r"g[1-5]", g) and ends <= set(chain):
            low = min(ends, key=lambda net: STAGE_NETS[chain[net]].index(net))
            stack.append((name, "n", f"stage {g[1]}{chain[low]}"))
        elif model.endswith("nmos") and g == "ib" and ends & {"dp", "dn"}:
            stack.append((name, "n", f"sink {chain[(ends & {'dp', 'dn'}).pop()]}"))
        elif model.endswith("pmos") and g == "pbias" and ends & {"cfp", "cfn"}:
            stack.append((name, "p", f"return {chain[(ends & {'cfp', 'cfn'}).pop()]}"))
        elif model.endswith("pmos") and g == "pbr" and any(re.fullmatch(r"g[1-5]", net) for net in ends):
            level = next(net for net in ends if re.fullmatch(r"g[1-5]", net))
            levels.append((name, "p", f"level {level[1]}"))
        elif model.endswith("nmos") and g == "dselon" and ends & set(chain):
            switches.append((name, "n", f"switch at {(ends & set(chain)).pop()}"))
    kinds = {what.split()[0] for _, _, what in stack}
    stages = {what for _, _, what in stack if what.startswith("stage")}
    if kinds != {"stage", "sink", "return"} or len(stages) != 10 or len({w for *_, w in levels}) != 5 or len({w for *_, w in switches}) != 10:
        fail(f"the netlist does not show the filter's devices (stack {len(stack)}, levels {len(levels)}, switches {len(switches)})")
    return stack, levels, switches


def probe(name, kind, what):
    model = "nsg13_hv_nmos" if kind == "n" else "nsg13_hv_pmos"
    return f"@n.x1.{name}.{model}[{what}]"


def main():
    netlist, header, folder = (os.environ.get(key) for key in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    if not (netlist and header and folder):
        fail("run by signoff: SIGNOFF_NETLIST, SIGNOFF_HEADER and SIGNOFF_DIR are needed")
    vdd = float(os.environ.get("SIGNOFF_VDD", "3.3"))
    vcf = float(os.environ.get("SIGNOFF_VCF", str(vdd - 0.8)))
    stack, levels, switches = classify(devices(netlist))
    watched = stack + levels
    saves = " ".join(probe(n, k, q) for n, k, _ in watched for q in ("vds", "vdss"))
    margins, names = [], []
    for i, (name, kind, what) in enumerate(watched):
        names.append(what)
        margins.append(f"let m{i} = abs({probe(name, kind, 'vds')}) - {probe(name, kind, 'vdss')}")
    worst = ["let mstack = 10", "let mlevel = 10"]
    for i, (_, _, what) in enumerate(watched):
        target = "mlevel" if what.startswith("level") else "mstack"
        worst += [f"let w{i} = vecmin(m{i})", f"echo \"margin {what} = $&w{i}\"", f"if w{i} < {target}", f"  let {target} = w{i}", f"  set {target}_at = \"{what}\"", "end"]
    vov = ["let vov = 10"]
    for i, (name, kind, what) in enumerate(switches):
        vov += [f"let v{i} = {probe(name, kind, 'vgs')} - {probe(name, kind, 'vth')}", f"if v{i} < vov", f"  let vov = v{i}", "end"]
    template = (ROOT / "benches" / "delay_block.sp").read_text()
    deck = (template.replace("{HEADER}", header).replace("{NETLIST}", netlist)
            .replace("{VDD}", f"{vdd:g}").replace("{VCF}", f"{vcf:g}")
            .replace("* {SAVES}", f"save v(cfp) v(cfn) {saves}")
            .replace("* {MARGINS}", "\n".join(margins + worst))
            .replace("* {VOV}", "\n".join(vov)))
    path = Path(folder) / "delay_block.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (Path(folder) / "ngspice.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^error|failed|no such vector|timestep too small", done.stdout + done.stderr):
        fail(f"ngspice failed; see {folder}/ngspice.log")
    values = {}
    for key, value in re.findall(r"(?m)^result (\w+) = (\S+)", done.stdout):
        values.setdefault(key, []).append(float(value))
    where = dict(re.findall(r"(?m)^where (\w+) = (.+)$", done.stdout))
    need = ("delay_fast", "delay_slow", "gain_fast", "gain_slow", "mstack", "mlevel", "vov", "swing")
    if any(key not in values for key in need) or len(values["mstack"]) != 3 or len(values["swing"]) != 2:
        fail(f"the deck printed no complete set of results; see {folder}/ngspice.log")
    print(f"delay_fast_ns = {values['delay_fast'][0] * 1e9:.4f}")
    print(f"delay_slow_ns = {values['delay_slow'][0] * 1e9:.4f}")
    print(f"delay_gain = {min(values['gain_fast'] + values['gain_slow']):.4f}")
    print(f"delay_gain_max = {max(values['gain_fast'] + values['gain_slow']):.4f}")
    print(f"margin_min_mv = {min(values['mstack']) * 1e3:.1f}")
    print(f"margin_level_mv = {min(values['mlevel']) * 1e3:.1f}")
    print(f"switch_vov_mv = {values['vov'][0] * 1e3:.1f}")
    print(f"cf_swing_mv = {max(values['swing']) * 1e3:.1f}")
    for step, label in zip(("rest", "fast", "slow"), ("at rest", "fast 370 mV", "slow 370 mV")):
        print(f"# worst stack device {label}: {where.get('mstack_' + step, '?')}")


if __name__ == "__main__":
    main()
