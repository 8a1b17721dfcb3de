#!/usr/bin/env python3
"""Loop phase margin from an operating point that a wake-up transient has reached."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEVELS = ("spice/kc_refbuf.spice", "spice/kc_charger.spice", "spice/kinchg.spice")


def fail(message):
    print(f"error: {message}")
    sys.exit(1)


def run(deck, name):
    Path(name + ".sp").write_text(deck)
    with open(name + ".log", "w") as log:
        code = subprocess.run(["ngspice", "-b", name + ".sp"], stdout=log, stderr=subprocess.STDOUT).returncode
    text = Path(name + ".log").read_text()
    sys.stdout.write(text)
    if code != 0:
        fail(f"ngspice exited {code} on {name}.sp")
    if re.search(r"^\s*error", text, re.MULTILINE | re.IGNORECASE):
        fail(f"{name}.sp reports an error")
    if "Transient op" in text or "transient operating point" in text.lower():
        fail(f"the operating point of {name}.sp fell back to a transient one")
    return text


def read_last_point(path):
    lines = Path(path).read_text().split("\n")
    names, values, section = [], [], None
    for line in lines:
        if line.startswith("Variables:"):
            section = "variables"
        elif line.startswith("Values:"):
            section = "values"
            values = []
        elif section == "variables" and line.strip():
            fields = line.split()
            names.append(fields[1])
        elif section == "values" and line.strip():
            fields = line.split()
            # each point starts with its index and the time
            if len(fields) == 2 and re.fullmatch(r"\d+", fields[0]):
                values = [fields[1]]
            else:
                values.extend(fields)
    if not names or len(values) != len(names):
        fail(f"{path}: {len(names)} variables and {len(values)} values in its last point")
    return dict(zip(names, (float(value) for value in values)))


header = os.environ.get("SIGNOFF_HEADER")
netlist = os.environ.get("SIGNOFF_NETLIST")
vdd = os.environ.get("SIGNOFF_VDD")
work = os.environ.get("SIGNOFF_DIR")
if not header or not netlist or not vdd or not work:
    fail("SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_DIR must be set")

source = (ROOT / "benches/loop.sp").read_text().split("\n")
os.chdir(work)
start = next(i for i, line in enumerate(source) if line.startswith(".include drive.inc")) + 1
control = next(i for i, line in enumerate(source) if line.startswith(".control"))
circuit = source[start:control]
analysis = source[control:]

top = [f"* kinchg loop at {os.environ.get('SIGNOFF_CORNER', '?')}", f".include {header}", f".param vdd={vdd}",
       f".include {netlist}"]
top += [f".include {ROOT / level}" for level in LEVELS]
top += [f".include {ROOT / 'benches/drive.inc'}"]

# wake-up seed: the cell held at its open-circuit voltage, PD falling at 10 us
seed = []
for line in circuit:
    if line.startswith("locv "):
        line = "vhold ocv cell 0"
    elif line.startswith("rpd "):
        line = "vpdwake pd 0 pwl(0 {vdd} 9u {vdd} 10u 0)"
    seed.append(line)
seed += [".control", "set num_threads=1", "set filetype=ascii", "tran 1u 400u 380u",
         "write seed.raw", "quit 0", ".endc", ".end"]
run("\n".join(top + seed) + "\n", "seed")

state = read_last_point("seed.raw")
nodesets = [f".nodeset v({name[2:-1]})={value:.9g}" for name, value in state.items()
            if name.startswith("v(") and "#" not in name and name not in ("v(ocv)", "v(cell)")]
print(f"{len(nodesets)} nodesets from the wake-up seed at 400 us")

run("\n".join(top + circuit + nodesets + analysis) + "\n", "loop")
